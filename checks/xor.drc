# Proof that no cell of ours is a copy of a sky130hs kit cell.
#
#   klayout -b -r checks/xor.drc -rd ours=<dir of our gds> -rd kit="<gds> ..." -rd out=<file>
#     [-rd cells="c1 c2 ..."]          only these cells (<ours>/<cell>.gds); default every *.gds in ours
#
# For every cell of ours and every same-function kit cell (FUNCTIONS below) the
# four layers diff 65/20, poly 66/20, li1 67/20, met1 68/20 are XORed, both
# origins at (0,0), ours in R0 and mirrored about its vertical centre line (MY).
# A pair is EQUAL when all four XORs are empty.  Output, one line per cell:
#   <cell> <closest peer> <xor area um2> DIFFERENT|EQUAL
# ("none - DIFFERENT" when the function has no kit peer, "none - UNMAPPED" when
# the cell's function is not in FUNCTIONS), "#" note lines, then "equal N".

verbose(false)

# ---- the one place that says which kit cells a cell of ours must differ from.
# Key: the function part of a name (after "<lib>__"); value: kit name pattern.
FUNCTIONS = [
  [ /^(inv|clkinv)_/,  /^sky130_fd_sc_hs__(inv|clkinv)_\d+$/ ],
  [ /^(buf|clkbuf)_/,  /^sky130_fd_sc_hs__(buf|clkbuf|bufbuf)_\d+$/ ],
  [ /^ls/,             /^sky130_fd_sc_hd__lpflow_lsbuf_/ ],
]
LAYERS = [ [65, 20, "diff"], [66, 20, "poly"], [67, 20, "li1"], [68, 20, "met1"] ]
BOUNDARY = [235, 4]

$ours or raise "xor.drc: -rd ours=<dir> is required"
$kit  or raise "xor.drc: -rd kit=<hs gds> is required"
$out  or raise "xor.drc: -rd out=<file> is required"

# the kit libraries (one or more GDS files, space separated: sky130hs for the
# row cells, sky130_fd_sc_hd for its level shifters) are read once, in place;
# any cell of them is then reached by name
kit_cell_src = {}
kit_names = []
$kit.split(/[,\s]+/).each do |f|
  ly = RBA::Layout::new
  ly.read(f)
  names = []
  ly.each_cell { |c| names << c.name }
  src = layout(f, names.sort.first)
  names.each { |n| kit_cell_src[n] ||= src }
  kit_names += names
end
kit_names.sort!
kit_names.uniq!

# layers of one source cell; mirrored about the vertical centre line if my
def xor_layers(src, my)
  ls = LAYERS.collect { |l, d, _| src.input(l, d) }
  return ls unless my
  b = src.input(*BOUNDARY).bbox
  if b.empty?
    # no prBoundary (kit cells): the bbox of all shapes; the n-well
    # overhangs both sides equally, so its centre is the cell's
    b = src.extent.bbox
  end
  t = RBA::DCplxTrans::new(1.0, 180.0, true, b.left + b.right, 0.0)
  ls.collect { |l| l.transformed(t) }
end

# ---- the cells of ours: [name, source]
ours = []
cells = $cells ? $cells.split : Dir.glob(File.join($ours, "*.gds")).sort.collect { |f| File.basename(f, ".gds") }
missing = []
cells.each do |c|
  f = File.join($ours, c + ".gds")
  if File.exist?(f)
    ours << [c, layout(f)]
  else
    missing << c
  end
end

# kit peers' layers in R0, read once each
peer_cache = {}
peer_layers = lambda { |p| peer_cache[p] ||= xor_layers(kit_cell_src[p].cell(p), false) }

lines = []
notes = []
equal = 0
ours.each do |name, src|
  fn = name.sub(/^.*?__/, "")
  entry = FUNCTIONS.find { |re, _| fn =~ re }
  if !entry
    lines << "#{name} none - UNMAPPED"
    notes << "# #{name}: function '#{fn}' has no entry in FUNCTIONS (checks/xor.drc)"
    next
  end
  peers = kit_names.select { |n| n =~ entry[1] }
  if peers.empty?
    lines << "#{name} none - DIFFERENT"
    notes << "# #{name}: no kit cell matches #{entry[1].inspect} in #{File.basename($kit)}"
    next
  end
  # ours as drawn (R0) and mirrored about its vertical centre line (MY)
  orients = { "R0" => xor_layers(src, false), "MY" => xor_layers(src, true) }
  best = nil
  peers.each do |p|
    pl = peer_layers.call(p)
    orients.each do |o, ml|
      xs = ml.zip(pl).collect { |a, b| a ^ b }
      area = xs.inject(0.0) { |s, x| s + x.area }
      eq = xs.all? { |x| x.is_empty? }
      if best.nil? || area < best[1]
        best = [p, area, eq, o]
      end
      best = [p, area, eq, o] if eq
    end
    break if best[2]
  end
  equal += 1 if best[2]
  lines << format("%s %s %.4f %s", name, best[0], best[1], best[2] ? "EQUAL" : "DIFFERENT")
  puts format("xor: %-28s closest %-28s %s %10.4f um2 %s", name, best[0], best[3], best[1], best[2] ? "EQUAL" : "DIFFERENT")
end
missing.each do |c|
  lines << "#{c} none - MISSING"
  notes << "# #{c}: no #{c}.gds in #{$ours}"
end

File.open($out, "w") do |f|
  lines.each { |l| f.puts l }
  notes.each { |l| f.puts l }
  f.puts "equal #{equal}"
end
puts "xor: #{ours.size} cells, equal #{equal} -> #{$out}"
