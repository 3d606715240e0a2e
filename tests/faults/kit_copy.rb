# Deliberate test bug: kit cells passed off as cells of ours, written (only
# into the test's scratch folder, never committed) as trimsizer__* GDS
# files: sky130_fd_sc_hs__inv_2 as drawn, clkbuf_4 and clkinv_1 mirrored
# about their vertical centre line.  -rd out=<folder>.
# Must be caught by the copy check (checks/xor.tcl -ours <folder>): each is
# EQUAL to its kit cell.
def copy(src, name, as, my)
  ly = RBA::Layout::new
  ly.dbu = src.dbu
  c = ly.create_cell(as)
  c.copy_tree(src.cell(name) || raise("no cell #{name} in the kit"))
  c.flatten(true)
  if my
    b = c.bbox
    c.transform(RBA::Trans::new(RBA::Trans::M90, b.left + b.right, 0))
  end
  ly.write(File.join($out, as + ".gds"))
end
kit = RBA::Layout::new
kit.read(File.join(ENV["FLOW_HOME"], "platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds"))
Dir.mkdir($out) unless File.directory?($out)
copy(kit, "sky130_fd_sc_hs__inv_2", "trimsizer__inv_2copy", false)
copy(kit, "sky130_fd_sc_hs__clkbuf_4", "trimsizer__clkbuf_4mirror", true)
copy(kit, "sky130_fd_sc_hs__clkinv_1", "trimsizer__clkinv_1mirror", true)
