# zebra_logic: timing constraints, in ps and fF (the asap7 platform's units).
# Read by the flow at floorplan (before the clock tree) and again by flow/post_cts.tcl after it,
# with ::clock_tree_built set, so that the port delays count from the clocks' mean arrival.

source /opt/signoff/sdc.tcl

current_design zebra_logic

# REF: the 250 MHz reference; every register but the FB counter's runs on it (rising and falling edge)
create_clock -name REF -period 4000 [get_ports REF]
# FB: the VCO divided by 16, the FB counter's own clock (rtl/fb_counter.sv counts FB's rising edges).
# The fastest band at ff runs at 9.586 GHz (band_high, ff, -40 C), so FB reaches 599 MHz (1669 ps);
# 1250 ps (800 MHz, a 12.8 GHz VCO) leaves a third in hand for the supply's high end and the ring's spread.
create_clock -name FB -period 1250 [get_ports FB]
set_clock_uncertainty 20 [all_clocks]

# REF and FB are asynchronous: the only crossing is the Gray count into the synchroniser
# (rtl/count_sync.sv, two registers on REF's falling edge), and the internal reset's release into the
# FB counter, which DIV_RST holds still; neither path is timed
set_clock_groups -name ref_fb_asynchronous -asynchronous -group [get_clocks REF] -group [get_clocks FB]

# 5 % derate, early and late, on cell and net delays alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a kit buffer, loaded by 2 fF of wire and gate in the analog blocks
set inputs [get_ports {RST_N ERRUP ERRDN REG_ADDR[*] REG_WDATA[*] REG_WE}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

# budgets against REF's mean arrival at the registers (at_mean_arrival: '-clock REF' before the tree)
set at_ref [at_mean_arrival REF]
# the register port: a REF-domain register outside, 20 % of the period for its launch and wire
set_input_delay {*}$at_ref -max 800 [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
set_input_delay {*}$at_ref -min 50 [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
# outputs to the analog blocks and the register port's reader: 20 % of the period outside
set_output_delay {*}$at_ref -max 800 [all_outputs]
set_output_delay {*}$at_ref -min 0 [all_outputs]

# RST_N is asynchronous: it clears the reset synchroniser at once, and its release is retimed there;
# it keeps a bound of one REF period and no hold check
set_input_delay {*}$at_ref 0 [get_ports RST_N]
set_max_delay 4000 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ERRUP and ERRDN are asynchronous too: ERRDN is launched from FB, and both enter a two-register
# synchroniser on REF's falling edge (rtl/lock_detector.sv), so no clock times them. In lock they move
# about 60 ps after REF rises: a bound of a quarter period keeps that cycle's flag ahead of REF's fall
set_input_delay {*}$at_ref 0 [get_ports {ERRUP ERRDN}]
set_max_delay 1000 -ignore_clock_latency -from [get_ports {ERRUP ERRDN}]
set_false_path -hold -from [get_ports {ERRUP ERRDN}]
