# tech/platform_gds.drc: read the layer extents tech/platform.tcl checks the
# template against, straight from the sky130hs GDS.
#   klayout -b -r tech/platform_gds.drc -rd gds=<sky130_fd_sc_hs.gds> -rd out=<file>
# Writes one line per cell and layer (coordinates in um, cell coordinates):
#   <cell> <layer> <npoly> <x1> <y1> <x2> <y2>
# <npoly> is the number of merged polygons, <x1..y2> their common bounding
# box; a layer absent from the cell gives "<cell> <layer> 0 - - - -".
# Cell widths are not in the GDS (no boundary layer in the hs cells):
# platform.tcl takes them from the merged LEF.

$gds or raise("platform_gds.drc: give -rd gds=<file>")
$out or raise("platform_gds.drc: give -rd out=<file>")

cells = %w(sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__tapvpwrvgnd_1)
layers = [
  ["nwell", 64, 20], ["nsdm", 93, 44], ["psdm", 94, 20],
  ["lvtn", 125, 44], ["npc", 95, 20]
]

# read the 4 MB library once, then one DRC source per cell
lib = RBA::Layout.new
lib.read($gds)

lines = []
cells.each do |cn|
  c = lib.cell(cn) or raise("platform_gds.drc: no cell #{cn} in #{$gds}")
  src = layout(c)
  layers.each do |name, l, d|
    r = src.input(l, d).merged.data
    if r.is_empty?
      lines << "#{cn} #{name} 0 - - - -"
    else
      b = r.bbox
      u = src.layout.dbu
      f = ->(v) { "%.4f" % (v * u) }
      lines << "#{cn} #{name} #{r.count} #{f.(b.left)} #{f.(b.bottom)} #{f.(b.right)} #{f.(b.top)}"
    end
  end
end

File.open($out, "w") { |fh| lines.each { |s| fh.puts(s) } }
lines.each { |s| puts s }
