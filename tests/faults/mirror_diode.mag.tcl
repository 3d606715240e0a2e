# Deliberate test bug: the current-mirror converter's diode connection cut,
# planted into a copy of trimsizer__lsmirror_<n> (gen/lsmirror.tcl): the
# li1 along pad_y between MP2's gate pad and its first drain column
# removed, so MP2's gate (and the poly that ties its fingers) is no longer
# on its drain.
# Must be caught by LVS (checks/lvs.tcl).
lassign [lsmirror::_place $params] W specs
fault_cut_gate_tie [dict get $specs D]
