# Deliberate test bug: the diode-limited DCVS's MD3 loses its gate-to-drain
# tie, planted into a copy of trimsizer__lsdiode_<n> (gen/lsdiode.tcl).  The
# li1 between D3's gate contact and its drain column is erased (the rest
# stays DRC clean), so MD3's gate is a net of its own.
# Must be caught by LVS (checks/lvs.tcl).  The bench does not catch it:
# on the extraction the floating gate sits low, MD3 conducts as a plain
# pfet and the cell still converts (measured at tt, and at tt and ss -40 C
# with VDDL 0.8 V).
lassign [lsdiode::_place $params] W specs
fault_cut_gate_tie [dict get $specs D3]
