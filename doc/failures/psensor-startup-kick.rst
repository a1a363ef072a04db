P-sensor start-up and the kick at ff_hot
========================================

The 1 uA bias current alone took about 600 ns to charge the gates of the mirrors
on IBIAS, and the return gate followed VDD up, so BULK idled 0.5 V low for the first
60 ns. A kick was added: a weak pull-up and a sense device on IBIAS drive a
follower into IBIAS and pull the return gate low until the bias diode conducts.

With the first sizes (sense device W = 1 um, pull-up L = 8 um) the sense device
could not hold the kick node low at ff_hot, and the kick device on the return gate
drew 73 uA without end. The sense device was widened to W = 4 um and the pull-up
lengthened to L = 16 um. The sensor then draws 11.2 uA at ff_hot and settles within
the idle offset limit in 12 to 42 ns at tt, ss_cold and ff_hot.
