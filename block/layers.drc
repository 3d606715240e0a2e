# KLayout script (DRC engine): every GDS layer/datatype of a layout with its
# flat shape count, one line each "<layer>/<datatype> <count>", so that a
# merged GDS is known to carry its routing where the sky130 deck looks.
#   klayout -b -r block/layers.drc -rd input=<gds> -rd top_cell=<cell> -rd out=<txt>
ly = RBA::Layout.new
ly.read($input)
top = ly.cell($top_cell) or raise "no cell #{$top_cell} in #{$input}"
File.open($out, "w") do |f|
  ly.layer_indexes.map { |i| [ly.get_info(i), i] }.sort_by { |li, i| [li.layer, li.datatype] }.each do |li, i|
    n = 0
    it = ly.begin_shapes(top, i)
    while !it.at_end? do n += 1; it.next end
    f.puts("#{li.layer}/#{li.datatype} #{n}")
  end
end
