# Integrator reset pulled vocm up

The first int1 and int2 held each amplifier output at vocm through its own lvt switch during reset. The startup bench at tt showed both outputs of OA1 at 1.2 to 1.5 V instead of vocm (0.87 V), and X1 stepping by 0.035 in every p2 of the wake cycles, so the integrator was not held at X1 = 0 when counting started. With the outputs clamped, the common-mode loop of the amplifier is broken, and the mismatch between its output current sources flows through the clamps into the bias block's vocm, whose follower cannot sink it. vocm rose until the lvt clamps had almost no gate drive left.

The fix keeps the summing nodes at vcmi but shorts the two outputs together with a wide lvt transmission gate instead of clamping each to vocm. X1 is then held at zero, Cint holds vocm - vcmi as planned, and cmfb1 and cmfb2 keep setting the output common mode. The startup bench at tt then held |X1| below 0.0015 through the wake cycles.
