# one clock inverter on clk
#
# The tree's two levels cost half a nanosecond at ss_100C_1v60, nearly half of GATE's half period. The
# registers' inverted clock comes from one clkinv_4 instead, marked dont_touch so that the flow neither clones
# it at each register nor builds a tree behind it, and clock tree synthesis is pointed at clk alone, which
# then has this single load.
set clock_loads [get_pins -of_objects [get_nets clk] -filter "direction == input"]
if { [llength $clock_loads] != 1 } {
  error "cts.tcl: clk has [llength $clock_loads] loads, one inverter expected"
}
set inverter [get_cells -of_objects $clock_loads]
replace_cell $inverter sky130_fd_sc_hd__clkinv_4
set_dont_touch $inverter
