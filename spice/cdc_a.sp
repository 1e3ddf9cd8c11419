.subckt cdc_a vdd vss vref clk en_a rst_i chop drv sense bit trim_off6 trim_off5 trim_off4 trim_off3 trim_off2 trim_off1 trim_off0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
xbias vdd vss en_a ib1 ib2 ib3 vcmi vocm bias
xphases vdd vss clk en_a p1 p1b p1e p1eb p2 p2b p2e p2eb noc
xchopper vdd vss clk p1 p2 rst_i chop chop_straight chop_cross chop_straight_b chop_cross_b chopper
xmod vdd vss vref en_a p1 p1b p1e p1eb p2 p2b p2e p2eb sense drv rst_i ib1 ib2 ib3 vcmi vocm bit bitb
+ chop_straight chop_cross chop_straight_b chop_cross_b mod
xtrim vref vss p1 p2 bit sense trim_off6 trim_off5 trim_off4 trim_off3 trim_off2 trim_off1 trim_off0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 trimdac
.ends cdc_a
