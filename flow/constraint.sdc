# ---------------------------------------------------------------------------
# constraint.sdc
# Tap decoder timing at the 3.2 MHz clock
# ---------------------------------------------------------------------------

current_design tap_decoder

set period          312.5
set decision_delay  10.0
set select_budget   2.0
set io_fraction     0.2
set derate          0.05

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name CLK -period $period [get_ports CLK]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# The comparators are strobed on the falling CLK edge, so T changes only
# after it. The bound covers the strobe and a slow decision.

set thermometer [get_ports {T[*]}]
set_input_delay -clock CLK -clock_fall -max $decision_delay $thermometer
set_input_delay -clock CLK -clock_fall -min 0               $thermometer
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [list $thermometer [get_ports RST_N]]

# RST_N is released with no relation to CLK and reaches only the four
# synchroniser stages, whose first two absorb a release close to an edge, so
# its recovery and removal paths are not timed. HOLD_SYNC_N, the synchronised
# reset of the DOUT registers, is timed.
set_false_path -from [get_ports RST_N]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# SEL is not registered. It must settle between the strobe and PH2D, so the
# decoder gets its own share after the decision. The clock_gen bench times
# the whole gap on transistors.

# RST_SYNC_N and HOLD_SYNC_N drive the reset lines of the analog blocks and
# are timed as DOUT is.
set select     [get_ports {SEL[*]}]
set registered [get_ports {DOUT[*] RST_SYNC_N HOLD_SYNC_N}]
set_max_delay [expr $decision_delay + $select_budget] -from $thermometer -to $select
set_output_delay -clock CLK -max [expr $period * $io_fraction] $registered
set_output_delay -clock CLK -min 0                             $registered
set_load 0.005 $select
set_load 0.010 $registered

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early [expr 1.0 - $derate]
set_timing_derate -late  [expr 1.0 + $derate]
