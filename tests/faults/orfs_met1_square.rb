# Deliberate test bug: a met1 square of 0.10 um (the rule m1.1 asks 0.14)
# added at (2.0, 2.0) um on top of the routing, planted into a copy of
# ORFS's final GDS of gcd (-rd in=<6_final.gds> -rd out=<copy>).
# Must be caught by the kit's KLayout deck (m1.1) and Magic drc(full)
# (block/magic.tcl on the copy).
ly = RBA::Layout.new
ly.read($in)
top = ly.cell("gcd") || raise("no cell gcd in #{$in}")
top.shapes(ly.layer(68, 20)).insert(RBA::Box.new(2000, 2000, 2100, 2100))
ly.write($out)
