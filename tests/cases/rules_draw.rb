# Box list to GDS for the rule tests

# The layer numbers are written here again, apart from scripts/rules.drc,
# so that a wrong number in the runset makes a test fail.
layers = {
  "Activ" => [1, 0],
  "pSD" => [14, 0],
  "NWell" => [31, 0],
  "Metal1" => [8, 0],
  "Metal2" => [10, 0],
  "Metal3" => [30, 0],
  "Metal4" => [50, 0],
  "Metal5" => [67, 0],
  "TopMetal2" => [134, 0]
}

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell(File.basename($boxes, ".boxes"))

# one box a line: LAYER X1 Y1 X2 Y2 in um
count = 0
File.readlines($boxes).each_with_index do |line, index|
  text = line.sub(/#.*/, "").strip
  next if text.empty?
  fields = text.split
  if fields.size != 5 || !layers.key?(fields[0]) || fields[1..4].any? { |field| field !~ /\A-?[0-9.]+\z/ }
    raise "#{$boxes}:#{index + 1}: expected LAYER X1 Y1 X2 Y2, read '#{text}'"
  end
  x1, y1, x2, y2 = fields[1..4].map(&:to_f)
  top.shapes(layout.layer(*layers[fields[0]])).insert(RBA::DBox.new(x1, y1, x2, y2))
  count += 1
end
raise "#{$boxes}: no boxes" if count == 0

layout.write($gds)
puts "rules_draw: #{count} boxes from #{$boxes} into #{$gds}"
