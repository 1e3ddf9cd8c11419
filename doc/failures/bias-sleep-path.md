# bias: static path asleep through the kick device

With en low the start-up node is held at vss so that the kick device is ready at wake. The kick pfet then conducted from vdd into the core's diode node, which the sleep pull-down holds at vss. bias_start at tt read idd_sleep_na of about 11000.

The kick device is now fed from the drain of the vocm stack switch, which is off while en is low. The sleep current at fast is 0.23 nA.
