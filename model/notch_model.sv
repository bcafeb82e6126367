// Real-number model of the notch biquad

`timescale 1ns / 1ps

// Every voltage is differential and measured from its common-mode reference.
// The model takes one step a clock phase: p1 ends at the rising edge of clk,
// p2 at the falling edge, where vout is valid.  u must hold its p2 value at
// the falling edge.
module notch_model (
    input  logic clk,
    input  real  u,
    output real  vout,
    output real  v1
);
    localparam int MAX_POINTS = 4096;

    // capacitors in farads
    real c1, cf1, cb1, ch1, cp1;
    real c2, cb2, cf2, cf3, ch2, cp2;

    // OTA transfer curve, vod against vid, vid strictly increasing
    real gain;
    real curve_vid [0:MAX_POINTS-1];
    real curve_vod [0:MAX_POINTS-1];
    int  points;

    // summing node and output of each integrator at the end of the last phase
    real va1 = 0.0, vo1 = 0.0, va2 = 0.0, vo2 = 0.0;

    // charge kept on the plates that float (C1 in p2, C2 and CF3 in p1)
    real q_c1 = 0.0, q_c2 = 0.0, q_cf3 = 0.0;

    // input at the end of the last p2, still on CF1 until p1 shorts it
    real u_held = 0.0;

    // read the parameters, written by scripts/modelparams.tcl
    initial begin
        string path;
        real target;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "notch_model: no parameter file, give +params=FILE");
        read_params(path);

        // Move the curve to another small-signal gain by scaling its input axis.
        if ($value$plusargs("gain_db=%g", target)) begin
            for (int k = 0; k < points; k++)
                curve_vid[k] = curve_vid[k] * gain / 10.0 ** (target / 20.0);
            gain = 10.0 ** (target / 20.0);
        end
        $display("notch_model: %0d curve points, gain %.6g (%.3f dB), Cp %.4g F and %.4g F",
                 points, gain, 20.0 * $log10(gain), cp1, cp2);
    end

    task automatic read_params(input string path);
        int fd, count, line_number, seen;
        string line, key, extra;
        real a, b;
        bit finished;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "notch_model: cannot open %s", path);
        points = 0;
        seen = 0;
        line_number = 0;
        finished = 0;
        while (!finished && $fgets(line, fd)) begin
            line_number++;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.substr(0, 0) == "#")
                continue;
            if (key == "end") begin
                finished = 1;
            end else if (key == "corner") begin
                if ($sscanf(line, "%s %s %s", key, extra, extra) != 2)
                    $fatal(1, "notch_model: %s line %0d: expected a corner name", path, line_number);
            end else if (key == "curve") begin
                if ($sscanf(line, "%s %g %g %s", key, a, b, extra) != 3 || a != a || b != b)
                    $fatal(1, "notch_model: %s line %0d: expected curve VID VOD", path, line_number);
                if (points == MAX_POINTS)
                    $fatal(1, "notch_model: %s holds more than %0d curve points", path, MAX_POINTS);
                if (points > 0 && a <= curve_vid[points-1])
                    $fatal(1, "notch_model: %s line %0d: vid does not increase", path, line_number);
                curve_vid[points] = a;
                curve_vod[points] = b;
                points++;
            end else begin
                if ($sscanf(line, "%s %g %s", key, a, extra) != 2 || a != a)
                    $fatal(1, "notch_model: %s line %0d: expected %s VALUE", path, line_number, key);
                if (key == "gain") begin gain = a; seen |= 1 << 0; end
                else if (key == "c1") begin c1 = a; seen |= 1 << 1; end
                else if (key == "cf1") begin cf1 = a; seen |= 1 << 2; end
                else if (key == "cb1") begin cb1 = a; seen |= 1 << 3; end
                else if (key == "ch1") begin ch1 = a; seen |= 1 << 4; end
                else if (key == "cp1") begin cp1 = a; seen |= 1 << 5; end
                else if (key == "c2") begin c2 = a; seen |= 1 << 6; end
                else if (key == "cb2") begin cb2 = a; seen |= 1 << 7; end
                else if (key == "cf2") begin cf2 = a; seen |= 1 << 8; end
                else if (key == "cf3") begin cf3 = a; seen |= 1 << 9; end
                else if (key == "ch2") begin ch2 = a; seen |= 1 << 10; end
                else if (key == "cp2") begin cp2 = a; seen |= 1 << 11; end
                else $fatal(1, "notch_model: %s line %0d: unknown key %s", path, line_number, key);
            end
        end
        $fclose(fd);

        // check completeness
        if (!finished)
            $fatal(1, "notch_model: %s has no end line, so it may be cut off", path);
        if (seen != 12'hfff)
            $fatal(1, "notch_model: %s lacks a parameter (found mask %h of fff)", path, seen);
        if (points < 2)
            $fatal(1, "notch_model: %s holds %0d curve points, at least 2 are needed", path, points);
        if (gain <= 0.0 || c1 <= 0.0 || cf1 <= 0.0 || cb1 <= 0.0 || ch1 <= 0.0 || cp1 < 0.0
                || c2 <= 0.0 || cb2 <= 0.0 || cf2 <= 0.0 || cf3 <= 0.0 || ch2 <= 0.0 || cp2 < 0.0)
            $fatal(1, "notch_model: %s holds a gain or capacitor that is not positive", path);
    endtask

    assign vout = vo2;
    assign v1 = vo1;

    // Solve a summing node with its OTA closed around it: ctot*va - cout*vo = rhs
    // and vo = f(-va).  With x = -va the left side ctot*x + cout*f(x) rises
    // with x on every segment, so the segment that brackets -rhs is found by
    // bisection and solved exactly.  Beyond the table the end segments are
    // extended.
    task automatic settle(input real ctot, input real cout, input real rhs,
                         output real va, output real vo);
        int low, high, middle;
        real target, slope, x;
        target = -rhs;
        low = 0;
        high = points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (ctot * curve_vid[middle] + cout * curve_vod[middle] <= target)
                low = middle;
            else
                high = middle;
        end
        slope = (curve_vod[high] - curve_vod[low]) / (curve_vid[high] - curve_vid[low]);
        if (ctot + cout * slope <= 0.0)
            $fatal(1, "notch_model: the OTA curve falls too steeply near vid = %g V", curve_vid[low]);
        x = (target - cout * (curve_vod[low] - slope * curve_vid[low])) / (ctot + cout * slope);
        va = -x;

        // Take vo from the charge balance, not from the segment, to avoid
        // cancellation where the gain is very large.
        vo = (ctot * va - rhs) / cout;
    endtask

    // p1: integrator 1 integrates, then integrator 2 holds and samples v1 on CF2
    always @(posedge clk) begin
        real q, va, vo;

        // integrator 1: CF1 and CB1 shorted, C1 closes the loop
        q = cf1 * (va1 + u_held) + cb1 * (va1 + vo2) + q_c1 + cp1 * va1;
        settle(cf1 + cb1 + c1 + cp1, c1, q, va, vo);
        va1 = va;
        vo1 = vo;
        q_c1 = c1 * (va1 - vo1);

        // integrator 2: Ch2 closes the loop, CF3 and C2 float and keep their charge
        q = cf2 * va2 + cb2 * (va2 - vo2) - ch2 * vo2 + cp2 * va2;
        settle(cf2 + cb2 + ch2 + cp2, ch2, q + cf2 * vo1, va, vo);
        va2 = va;
        vo2 = vo;
    end

    // p2: integrator 2 integrates, then integrator 1 holds and reads u and vout
    always @(negedge clk) begin
        real q, va, vo;

        // integrator 2: CF2 shorted, CF3 reads u, C2 and CB2 close the loop
        q = cf2 * (va2 - vo1) + cb2 * va2 + q_cf3 + q_c2 + cp2 * va2;
        settle(cf2 + cb2 + cf3 + c2 + cp2, cb2 + c2, q + cf3 * u, va, vo);
        va2 = va;
        vo2 = vo;
        q_c2 = c2 * (va2 - vo2);
        q_cf3 = cf3 * (va2 - u);

        // integrator 1: CF1 and CB1 read -u and -vout, Ch1 closes the loop, C1 floats
        q = (cf1 + cb1 + cp1) * va1 - ch1 * vo1;
        settle(cf1 + cb1 + ch1 + cp1, ch1, q - cf1 * u - cb1 * vo2, va, vo);
        va1 = va;
        vo1 = vo;
        u_held = u;
    end
endmodule
