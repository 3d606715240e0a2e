# The library's one merged GDS (KLayout Ruby: a deck cannot name or copy
# cells).  Every LEF macro becomes a cell of its own name holding an exact
# copy of the layout it is drawn as (a _1v26 twin: the 1.80 V cell's
# layout, no hierarchy, every layer and text as Magic wrote them).
#   klayout -b -r dist/gds.rb -rd map=<file> -rd out=<gds>
# map: one line per macro, "<macro> <gds file the macro is drawn in> <cell>"
# Also the checker's reader: -rd list=<gds> prints one line per cell,
# "<cell> <prBoundary 235/4 bbox in um: x0 y0 x1 y1> <top 0|1>".
if $list
  ly = RBA::Layout.new
  ly.read($list)
  bl = ly.find_layer(235, 4)
  ly.each_cell do |c|
    b = bl.nil? ? RBA::Box.new : c.bbox_per_layer(bl)
    if b.empty?
      puts "#{c.name} none #{c.is_top? ? 1 : 0}"
    else
      d = ly.dbu
      puts format("%s %.3f %.3f %.3f %.3f %d", c.name, b.left * d, b.bottom * d, b.right * d, b.top * d, c.is_top? ? 1 : 0)
    end
  end
else
  out = nil
  File.readlines($map).each do |line|
    macro, file, drawn = line.split
    next if macro.nil?
    src = RBA::Layout.new
    src.read(file)
    sc = src.cell(drawn)
    raise "#{file}: no cell #{drawn} (for macro #{macro})" if sc.nil?
    if out.nil?
      out = RBA::Layout.new
      out.dbu = src.dbu
    end
    raise "#{file}: dbu #{src.dbu} differs from #{out.dbu}" if (src.dbu - out.dbu).abs > 1e-12
    raise "#{file}: cell #{drawn} has subcells" if sc.child_cells > 0
    c = out.create_cell(macro)
    c.copy_tree(sc)
  end
  out.write($out)
end
