# The Vt implant over every gate, from the GDS: for each cell, the channel
# area (poly over diffusion, um2) of the nfets (nsdm) and of the pfets (psdm)
# under lvtn only, under hvtp only, under neither and under both.
# checks/vt.tcl compares these with the devices of the cell's extraction:
# each device's flavour (tech/template.tcl) names the implant it needs.
#   klayout -b -r checks/vt.drc -rd inputs="<a.gds> <b.gds> ..." -rd out=<file>
# out: one line per cell and kind: <cell> <n|p> lvtn <a> hvtp <a> none <a> both <a>

out = File.open($out, "w")
$inputs.split.each do |f|
  source(f)
  gate = input(66, 20) & input(65, 20)
  lvtn = input(125, 44)
  hvtp = input(78, 44)
  [["n", input(93, 44)], ["p", input(94, 20)]].each do |kind, sdm|
    g = gate & sdm
    out.puts "#{source.cell_name} #{kind} lvtn #{((g & lvtn) - hvtp).area} hvtp #{((g & hvtp) - lvtn).area} " +
             "none #{((g - lvtn) - hvtp).area} both #{((g & lvtn) & hvtp).area}"
  end
end
out.close
