# LU.b and the wide-metal spacing rules, measured by the project alongside the kit's deck

source($input, $top_cell)
report("rhiba measured rules", $report)

# polygon inscribed in a circle, so that a point it covers is within radius of the centre
def disk(radius_um)
  steps = 128
  points = (0...steps).collect do |i|
    angle = 2 * Math::PI * i / steps
    RBA::Point::new((radius_um / dbu * Math.cos(angle)).round, (radius_um / dbu * Math.sin(angle)).round)
  end
  RBA::Polygon::new(points)
end

# parts of a layer strictly wider than width_um, on the 5 nm grid
def wider(layer, width_um)
  half = (width_um / 2 + 0.002).um
  layer.sized(-half).sized(half)
end

# space under space_um beside a part wider than width_um, over a run longer than run_um
def wide_space(layer, width_um, space_um, run_um, rule, text)
  wide = wider(layer, width_um)
  pairs = layer.space(space_um.um, projection, projection_limits((run_um + 0.001).um, nil))
  pairs.interacting(wide).output(rule, text)
end

activ = input(1, 0)
psd = input(14, 0)
cont = input(6, 0)
nwell = input(31, 0)

# latch-up: every part of an n+ area outside a well within 20 um of a substrate tie
nactiv = activ - psd - nwell
ties = (activ & psd).interacting(cont) - nwell
reach = DRC::DRCLayer::new(self, ties.data.minkowski_sum(disk(20.0)).merged)
(nactiv - reach).output("LU.b", "n+ active outside a well farther than 20 um from a substrate tie")

# wide-metal spacing
metals = { "M1" => input(8, 0), "M2" => input(10, 0), "M3" => input(30, 0), "M4" => input(50, 0), "M5" => input(67, 0) }
metals.each do |name, layer|
  width, space = name == "M1" ? [0.3, 0.22] : [0.39, 0.24]
  wide_space(layer, width, space, 1.0, "#{name}.wide", "#{name}: space under #{space} um beside a line wider than #{width} um over a run above 1 um")
  wide_space(layer, 10.0, 0.6, 10.0, "#{name}.wide10", "#{name}: space under 0.6 um where width and run pass 10 um")
end
wide_space(input(134, 0), 5.0, 5.0, 50.0, "TM2.wide", "TopMetal2: space under 5 um beside a line wider than 5 um over a run above 50 um")
