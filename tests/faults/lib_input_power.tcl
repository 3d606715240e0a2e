# Deliberate test bug: the input pin internal_power that char/liberty.tcl
# wrote before the chain test (commit fba851f), planted into a copy of a
# Liberty file: the template power_inp_10 and trimsizer__inv_16's input-pin
# group, values as that commit's lib/trimsizer__tt_025C_1v80.lib held them
# ("the energy the input source gives over an input edge beyond the pin
# capacitance's C V^2 / 2").  That energy comes from the driver's supply,
# which a flow already books as the net's switching energy: OpenSTA counts
# it twice.  Argument: the cell (its pin A gets the group).
# Must be caught by the chain test (sim/chain.tcl): the inv chain's cell
# over its simulated energy, past the 3 % limit.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
set tmpl {    power_lut_template ("power_inp_10") {
        variable_1 : input_transition_time;
        index_1 ("0.010000, 0.020000, 0.040000, 0.070000, 0.120000, 0.200000, 0.350000, 0.600000, 1.000000, 1.500000");
    }
}
set grp {            internal_power () {
                related_pg_pin : "VPWR";
                rise_power ("power_inp_10") {
                    index_1("0.010000, 0.020000, 0.040000, 0.070000, 0.120000, 0.200000, 0.350000, 0.600000, 1.000000, 1.500000");
                    values("0.0228150, 0.0164123, 0.0122793, 0.0097823, 0.0073551, 0.0048142, 0.0024323, 0.0008526, -0.0001886, -0.0007918");
                }
                fall_power ("power_inp_10") {
                    index_1("0.010000, 0.020000, 0.040000, 0.070000, 0.120000, 0.200000, 0.350000, 0.600000, 1.000000, 1.500000");
                    values("0.0246267, 0.0192269, 0.0158315, 0.0138380, 0.0122668, 0.0108928, 0.0092177, 0.0072969, 0.0057423, 0.0048349");
                }
            }
}
# the template before the first cell
set a [string first "    cell (" $t]
if {$a < 0} { text::fail "no cell group" }
set t [string range $t 0 [expr {$a - 1}]]$tmpl[string range $t $a end]
# the group at the end of the cell's input pin A
lassign [text::lib_cell $t $cell] ca cb
set pa [string first "pin (\"A\")" $t $ca]
if {$pa < 0 || $pa > $cb} { text::fail "cell $cell: no pin A" }
set pe [text::group_end $t $pa]
if {[string first "internal_power" [string range $t $pa $pe]] >= 0} { text::fail "cell $cell: pin A has an internal_power group already" }
set ls [string last "\n" $t $pe]
set t [string range $t 0 $ls]$grp[string range $t [expr {$ls + 1}] end]
text::write $t
