# Latch-up and wide-metal spacing rules

threads(1)
verbose(false)

source($input)
report("aboard-notch latch-up and wide-metal spacing", $report)

# Every length below is a float, which the DRC language reads in um (an
# integer would be read in database units).
dbu = 0.001

# layers of the kit's layer table
activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)
metals = {
  "M1" => input(8, 0),
  "M2" => input(10, 0),
  "M3" => input(30, 0),
  "M4" => input(50, 0),
  "M5" => input(67, 0),
  "TM2" => input(134, 0)
}

# N+ and substrate ties outside the wells
nplus = activ.not(psd).not(nwell)
ties = activ.and(psd).not(nwell)
log("rules: #{nplus.merged.count} N+ areas, #{ties.merged.count} substrate ties outside NWell")

# LU.b, at the farthest point: what is left of the N+ once the ties have grown by 20 um
far = nplus.not(ties.sized(20.0))
far.output("LU_b", "N+ outside NWell farther than 20 um from every substrate tie")
log("rules: LU_b #{far.count}")

# Space beside the parts of a line wider than width, over a parallel run above run.
# Opening by half the width keeps exactly the parts that are wider.  The wide
# parts are checked against the rest of the layer and against each other,
# because the layer's own copy of a wide edge would shield it from its
# neighbours.
def wide_space(layer, name, width, run, space, dbu)
  wide = layer.sized(-width / 2.0).sized(width / 2.0).and(layer)
  limits = projection_limits(run + dbu, nil)
  pairs = wide.separation(layer.not(wide), space, projection, limits) + wide.space(space, projection, limits)
  pairs.output(name, "space below #{space} um beside a line wider than #{width} um over a run above #{run} um")
  log("rules: #{name} #{pairs.count}")
end

# Metal1 to Metal5 and TopMetal2
wide_space(metals["M1"], "M1_wide", 0.3, 1.0, 0.22, dbu)
["M2", "M3", "M4", "M5"].each do |name|
  wide_space(metals[name], "#{name}_wide", 0.39, 1.0, 0.24, dbu)
end
["M1", "M2", "M3", "M4", "M5"].each do |name|
  wide_space(metals[name], "#{name}_wide10", 10.0, 10.0, 0.6, dbu)
end
wide_space(metals["TM2"], "TM2_wide", 5.0, 50.0, 5.0, dbu)
