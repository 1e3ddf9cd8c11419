# bias: slow oscillation of the vcmi follower

With a 4 um shunt device and 2 uA in the flipped voltage follower, vcmi swung by 15 mV with a period near 4 us at tt and slow, and bias_start reported a settling time near 10 us. The wide shunt device set node x so low that the follower device left saturation and the loop lost its gain.

The shunt device is now 1 um wide, which keeps x high enough for the follower to stay saturated. vcmi settles in 1.1 us at tt and 1.2 us at slow.

bias_start also prints vcmi_refresh_mv, the step of vcmi at the end of p1 after two 7.3 pF sense nodes that floated 0.25 V away are joined to it. It is 1.9, 2.7 and 7.6 mV at tt, slow and fast, above the 1 mV that the block was aimed at. The follower sources little current, and at fast the rest is ringing. The step is common to both halves, because the sense node of half A and its mirror on half B are reset from vcmi at the same instant. It is not a row of the specification, and mean128 met its row at tt with it.
