# KLayout (Ruby): a small PNG of each cell's layout, for the datasheets.
# Drawing layers only (diffusion, poly, li1, met1, met2, nwell, contacts),
# in the kit's layer colours.
#
#   klayout -b -r char/render.rb -rd lyp=<sky130A.lyp> -rd jobs=<file> -rd px=<pixels per um>
# jobs: one "<gds> <png>" a line.

SHOW = [[64, 20], [65, 20], [66, 20], [66, 44], [67, 20], [67, 44], [68, 20], [68, 44], [69, 20]]
px = ($px || "60").to_f

File.readlines($jobs).map(&:split).reject(&:empty?).each do |gds, png|
  view = RBA::LayoutView.new
  view.load_layout(gds, false)
  view.load_layer_props($lyp)
  # keep only the drawing layers listed above
  it = view.begin_layers
  while !it.at_end?
    lp = it.current
    keep = SHOW.any? { |l, d| lp.source_layer == l && lp.source_datatype == d }
    lp.visible = keep
    view.set_layer_properties(it, lp) 
    it.next
  end
  view.set_config("background-color", "#ffffff")
  view.set_config("grid-visible", "false")
  view.set_config("text-visible", "true")
  view.set_config("default-text-size", "0.3")
  view.max_hier
  cv = view.cellview(0)
  box = cv.cell.dbbox
  w = (box.width * px).round
  h = (box.height * px).round
  view.zoom_box(box)
  view.save_image(png, w, h)
end
