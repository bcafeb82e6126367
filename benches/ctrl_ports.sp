ctrl_ports: the gate-level notch_ctrl through its ngspice subcircuit at each code

* Not a bench of the configuration (make ctrl-ports).  It checks that each
* port of benches/ctrl_gates.inc, joined in the synthesised netlist's order,
* carries its bit: the bank lines, the release and ready at each code, and
* the unknown flags.
* en rises at 1 us, before the first clock edge, so the fsel samples are
* still unknown at the edge that raises run and the outputs go unknown
* until en falls at 5 us.  d_cosim reports an output only when it changes,
* so an output unknown from the start would pass unseen.  Then en rises
* once for each code, with fsel changed while en is low.

.param vdd = 1.2
.param tclk = 800n
.param ten = {8u + 0.3*tclk}
.param twindow = {925*tclk}
.param ton = {900*tclk}
.param tstop = {ten + 4*twindow}
.include ctrl_gates.inc

* supply, clock, en, and fsel held through each window
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2.4u 1n 1n {tclk/2 - 1n} {tclk})
ven en 0 pwl(0 0 1u 0 {1u + 2n} {vdd} 5u {vdd} {5u + 2n} 0
+ {ten} 0 {ten + 2n} {vdd} {ten + ton} {vdd} {ten + ton + 2n} 0
+ {ten + twindow} 0 {ten + twindow + 2n} {vdd} {ten + twindow + ton} {vdd} {ten + twindow + ton + 2n} 0
+ {ten + 2*twindow} 0 {ten + 2*twindow + 2n} {vdd} {ten + 2*twindow + ton} {vdd} {ten + 2*twindow + ton + 2n} 0
+ {ten + 3*twindow} 0 {ten + 3*twindow + 2n} {vdd} {ten + 3*twindow + ton} {vdd} {ten + 3*twindow + ton + 2n} 0)
vfsel0 fsel0 0 pwl(0 0 {ten + ton + 10u} 0 {ten + ton + 10u + 2n} {vdd}
+ {ten + twindow + ton + 10u} {vdd} {ten + twindow + ton + 10u + 2n} 0
+ {ten + 2*twindow + ton + 10u} 0 {ten + 2*twindow + ton + 10u + 2n} {vdd})
vfsel1 fsel1 0 pwl(0 0 {ten + twindow + ton + 10u} 0 {ten + twindow + ton + 10u + 2n} {vdd})

xctrl clk en 0 0 fsel1 fsel0 run rst rst_n ready bank2 bank1 bank0 bank2n bank1n bank0n vdd 0
+ notch_ctrl

.tran 10n {tstop}

.control
set num_threads=1
save v(run) v(rst) v(ready) v(bank0) v(bank1) v(bank2) v(bank0n) v(bank1n) v(bank2n)
+ v(xctrl.urun) v(xctrl.urst) v(xctrl.urst_n) v(xctrl.uready) v(xctrl.ubank)
run
let errors = 0
let tclk = 800e-9
let level = 0.9

* flags: set before en falls at 5 us, clear from then on
let early = time lt 5e-6
let late = time gt 5.1e-6
let flagged = vecmax(v(xctrl.uready) * early)
let bankflagged = vecmax(v(xctrl.ubank) * early)
let after = vecmax((v(xctrl.urun) + v(xctrl.urst) + v(xctrl.urst_n) + v(xctrl.uready) + v(xctrl.ubank)) * late)
echo "ctrl_ports: flags before en falls, uready $&flagged V, ubank $&bankflagged V"
echo "ctrl_ports: largest sum of the flags after en falls $&after V"
if flagged lt 0.9
  echo "error: uready does not flag the unknown outputs"
  let errors = errors + 1
end
if bankflagged lt 0.9
  echo "error: ubank does not flag the unknown bank lines"
  let errors = errors + 1
end
if after gt 0.1
  echo "error: an output is flagged unknown after en falls"
  let errors = errors + 1
end

* each code: bank lines after run, release and ready
compose thermometer values 0 1 11 111
compose readies values 409.5 511.5 639.5 818.5
let code = 0
while code lt 4
  let k = code + 1
  meas tran trun when v(run)=$&level rise=$&k td=5.1u
  meas tran trelease when v(rst)=$&level fall=$&k td=5.1u
  meas tran tready when v(ready)=$&level rise=$&k td=5.1u
  let tbank = trun + 2e-6
  meas tran b0 find v(bank0) at=$&tbank
  meas tran b1 find v(bank1) at=$&tbank
  meas tran b2 find v(bank2) at=$&tbank
  meas tran n0 find v(bank0n) at=$&tbank
  meas tran n1 find v(bank1n) at=$&tbank
  meas tran n2 find v(bank2n) at=$&tbank
  let bits = (b2 gt level)*100 + (b1 gt level)*10 + (b0 gt level)
  let complements = (n2 gt level)*100 + (n1 gt level)*10 + (n0 gt level)
  let expected = thermometer[code]
  let inverse = 111 - expected
  let released = (trelease - trun) / tclk
  let readied = (tready - trelease) / tclk
  let wanted = readies[code]
  echo "ctrl_ports: code $&code, bank $&bits, bank_n $&complements, release $&released periods after run, ready $&readied periods after the release"
  if bits ne expected
    echo "error: code $&code: bank lines not $&expected"
    let errors = errors + 1
  end
  if complements ne inverse
    echo "error: code $&code: bank_n not $&inverse"
    let errors = errors + 1
  end
  if abs(released - 16) gt 0.01
    echo "error: code $&code: release not 16 periods after run"
    let errors = errors + 1
  end
  if abs(readied - wanted) gt 0.01
    echo "error: code $&code: ready not $&wanted periods after the release"
    let errors = errors + 1
  end
  let code = code + 1
end
echo "ctrl_ports: $&errors errors"
if errors gt 0
  quit 1
end
quit 0
.endc
.end
