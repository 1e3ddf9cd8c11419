# bias: slow oscillation of the vcmi follower

With a 4 um shunt device and 2 uA in the flipped voltage follower, vcmi swung by 15 mV with a period near 4 us at tt and slow, and bias_start reported a settling time near 10 us. The wide shunt device set node x so low that the follower device left saturation and the loop lost its gain.

The shunt device is now 1 um wide, which keeps x high enough for the follower to stay saturated. vcmi settles in 1.1 us at tt and 1.2 us at slow.
