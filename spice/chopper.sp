.subckt chopper vdd vss clk p1 p2 rst chop chop_straight chop_cross chop_straight_b chop_cross_b

* take the logic's bit only in the gap before p1 (clock high, both phases low), half a cycle
* after the logic moved it at the falling edge, so that the chopper never moves while S or int2
* is joined and never races the logic
* hold the chopper still through reset, since its toggles during the wake cycles moved int2's
* common mode by 4 mV against its running level
xidle p1 p2 vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xwindow rst clk idle vss vss vdd vdd window sky130_fd_sc_hd__and3b_1
xapply chop window vss vss vdd vdd state sky130_fd_sc_hd__dlxtp_1
xinvert state vss vss vdd vdd stateb sky130_fd_sc_hd__inv_1

* break before make
xstraight state chop_cross vss vss vdd vdd chop_straight sky130_fd_sc_hd__nor2_1
xcross stateb chop_straight vss vss vdd vdd chop_cross sky130_fd_sc_hd__nor2_1
xstraightb chop_straight vss vss vdd vdd chop_straight_b sky130_fd_sc_hd__inv_1
xcrossb chop_cross vss vss vdd vdd chop_cross_b sky130_fd_sc_hd__inv_1
.ends chopper
