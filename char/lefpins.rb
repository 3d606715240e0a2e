# KLayout (Ruby): every LEF pin rectangle lies on a layout shape of the net
# of the same name.  The nets come from the GDS alone: li1-mcon-met1-via-met2
# connectivity, named by the text labels Magic writes on li1/met1/met2.
#
#   klayout -b -r char/lefpins.rb -rd lef=<file.lef> -rd jobs=<file>
# jobs: one "<macro> <gds>" a line (a macro is checked against that GDS).
# Prints one line per pin rectangle:
#   PIN <macro> <pin> <layer> <x1> <y1> <x2> <y2> OK|OFF|NONET
# one line per labelled net without a LEF pin:  NOPIN <macro> <net>
# and per pin with no labelled net in the layout:  UNLABELLED <macro> <pin>

LAYERS = {
  "li1"  => [[67, 20], [67, 5]],
  "met1" => [[68, 20], [68, 5]],
  "met2" => [[69, 20], [69, 5]],
}
CUTS = { "mcon" => [67, 44], "via" => [68, 44] }

# LEF: macro -> pin -> [[layer, x1, y1, x2, y2], ...]  (OBS skipped)
def read_lef(path)
  macros = {}
  macro = nil; pin = nil; layer = nil; in_obs = false
  File.readlines(path).each do |line|
    t = line.strip.split(/\s+/)
    next if t.empty?
    case t[0]
    when "MACRO" then macro = t[1]; macros[macro] = {}
    when "PIN"   then pin = t[1]; macros[macro][pin] = [] if macro
    when "OBS"   then in_obs = true
    when "LAYER" then layer = t[1]
    when "RECT"
      next if in_obs || pin.nil?
      macros[macro][pin] << [layer] + t[1, 4].map(&:to_f)
    when "END"
      if t[1] == pin then pin = nil
      elsif t[1] == macro then macro = nil; in_obs = false
      elsif t.size == 1 && in_obs then in_obs = false
      end
    end
  end
  macros
end

lef = read_lef($lef)
jobs = File.readlines($jobs).map(&:split).reject(&:empty?)

jobs.each do |macro, gds|
  pins = lef[macro]
  if pins.nil?
    puts "NOMACRO #{macro}"
    next
  end
  ly = RBA::Layout.new
  ly.read(gds)
  top = ly.top_cell
  dbu = ly.dbu
  l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, top, []))
  reg = {}
  LAYERS.each do |name, (d, t)|
    reg[name] = l2n.make_layer(ly.layer(d[0], d[1]), name)
    txt = l2n.make_text_layer(ly.layer(t[0], t[1]), name + "_lbl")
    l2n.connect(reg[name])
    l2n.connect(reg[name], txt)
  end
  cut = {}
  CUTS.each { |name, (l, d)| cut[name] = l2n.make_layer(ly.layer(l, d), name); l2n.connect(cut[name]) }
  l2n.connect(reg["li1"], cut["mcon"]); l2n.connect(cut["mcon"], reg["met1"])
  l2n.connect(reg["met1"], cut["via"]); l2n.connect(cut["via"], reg["met2"])
  l2n.extract_netlist
  circ = l2n.netlist.circuit_by_name(top.name)
  nets = {}
  circ.each_net { |n| nets[n.name] = n if n.name && !n.name.empty? }
  pins.each do |pn, rects|
    net = nets[pn]
    puts "UNLABELLED #{macro} #{pn}" if net.nil?
    rects.each do |layer, x1, y1, x2, y2|
      coords = [x1, y1, x2, y2].map { |v| format("%.3f", v) }.join(" ")
      if net.nil? || !reg[layer]
        puts "PIN #{macro} #{pn} #{layer} #{coords} NONET"
        next
      end
      shapes = l2n.shapes_of_net(net, reg[layer], true)
      box = RBA::Region.new(RBA::Box.new((x1 / dbu).round, (y1 / dbu).round, (x2 / dbu).round, (y2 / dbu).round))
      ok = (box - shapes).is_empty?
      puts "PIN #{macro} #{pn} #{layer} #{coords} #{ok ? 'OK' : 'OFF'}"
    end
  end
  nets.each_key { |n| puts "NOPIN #{macro} #{n}" unless pins.key?(n) }
end
