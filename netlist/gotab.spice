* GOTAB top level
* Leaf cells come from build/netlist, made by the Makefile from xschem. gotab_core is drawn in
* layout/gotab_core.tcl, so the wiring between its cells comes from extraction.

* CORE
* The five active cells and their wiring. avg is brought out for the testbenches only.
.subckt gotab_core in drv_out pwr_in pwr_out vcc vss iref hi hi_b avg
xdriver in drv_out sense drv vss gotab_driver
xpower pwr_in pwr_out rep_a rep_b hi hi_b vss gotab_power
xboost sense rep_a rep_b avg hi hi_b vcc vss gotab_boost
xbias iref drv rep_a rep_b hi hi_b vcc vss gotab_bias
xpowerdown drv rep_a rep_b hi hi_b vcc vss gotab_powerdown
.ends gotab_core

* MATCHES AROUND THE CORE
* avg and pwr_in are brought out for the testbenches: boost_cut holds avg, and the kick bench
* injects current at the interstage.
.subckt gotab_test rfin rfout vcc vss iref hi hi_b avg pwr_in
xmatch_in rfin in vss gotab_match_in
xcore in drv_out pwr_in pwr_out vcc vss iref hi hi_b avg gotab_core
xmatch_inter drv_out pwr_in vcc vss gotab_match_inter
xmatch_out pwr_out rfout vcc vss gotab_match_out
.ends gotab_test

* BLOCK
.subckt gotab rfin rfout vcc vss iref hi hi_b
xtest rfin rfout vcc vss iref hi hi_b avg pwr_in gotab_test
.ends gotab
