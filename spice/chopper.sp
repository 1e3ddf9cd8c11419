.subckt chopper vdd vss clk p1 p2 chop chop_straight chop_cross chop_straight_b chop_cross_b

* local clock buffer
* Clock the latches from a buffer, not from the clock pin: with the pin's 2 ns edge taken in one
* trapezoidal step, the simulator flipped the closing latch with its input held
xclock clk vss vss vdd vdd clocal sky130_fd_sc_hd__buf_2

* take the logic's bit while the clock is low, half a cycle after it toggled; the latch closes
* at the rising edge before the logic's flop can move the bit
xcapture chop clocal vss vss vdd vdd held sky130_fd_sc_hd__dlxtn_1

* pass it on only in the gap before p1 (clock high, both phases low), so that the chopper
* never moves while S or int2 is joined, and never while the first latch is open
xidle p1 p2 vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xwindow clocal idle vss vss vdd vdd window sky130_fd_sc_hd__and2_1
xapply held window vss vss vdd vdd state sky130_fd_sc_hd__dlxtp_1
xinvert state vss vss vdd vdd stateb sky130_fd_sc_hd__inv_1

* break before make
xstraight state chop_cross vss vss vdd vdd chop_straight sky130_fd_sc_hd__nor2_1
xcross stateb chop_straight vss vss vdd vdd chop_cross sky130_fd_sc_hd__nor2_1
xstraightb chop_straight vss vss vdd vdd chop_straight_b sky130_fd_sc_hd__inv_1
xcrossb chop_cross vss vss vdd vdd chop_cross_b sky130_fd_sc_hd__inv_1
.ends chopper
