* GOTAB top level
* Leaf cells come from build/netlist, made by the Makefile from xschem.
* Wire loads between cells are estimates: 50 fF on RF buses, 20 fF on bias lines.

* CORE
* avg and pwr_in are brought out for the testbenches only: boost_cut holds avg,
* and the kick test injects current at the interstage. The block's own pins are those of gotab.
.subckt gotab_core rfin rfout vcc vss iref hi hi_b avg pwr_in
xmatch_in rfin in vss gotab_match_in
xdriver in drv_out sense drv vss gotab_driver
xmatch_inter drv_out pwr_in vcc vss gotab_match_inter
xpower pwr_in pwr_out rep_a rep_b hi hi_b vss gotab_power
xmatch_out pwr_out rfout vcc vss gotab_match_out
xboost sense rep_a rep_b avg hi hi_b vcc vss gotab_boost
xbias iref drv rep_a rep_b hi hi_b vcc vss gotab_bias
xpowerdown drv rep_a rep_b hi hi_b vcc vss gotab_powerdown

* WIRE LOADS
xwire_in in vss cparasitic c=50f
xwire_drv_out drv_out vss cparasitic c=50f
xwire_pwr_in pwr_in vss cparasitic c=50f
xwire_pwr_out pwr_out vss cparasitic c=50f
xwire_sense sense vss cparasitic c=20f
xwire_rep_a rep_a vss cparasitic c=20f
xwire_rep_b rep_b vss cparasitic c=20f
xwire_drv drv vss cparasitic c=20f
xwire_avg avg vss cparasitic c=20f
.ends gotab_core

* BLOCK
.subckt gotab rfin rfout vcc vss iref hi hi_b
xcore rfin rfout vcc vss iref hi hi_b avg pwr_in gotab_core
.ends gotab
