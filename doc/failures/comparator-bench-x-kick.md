# Kick of x in the comparator bench

The comparator bench drives side A of the real timing network from its
discharged state. With both charge switches open for the 2.5 us in which the
bias and vref settle, x rose to vdd through R1, and when side A's switch
closed it lifted xa above vref for a few nanoseconds. At the fast corner the
comparator's plate joins the sense node within that time, so it fired at
once (delay -239 ns, output low before the crossing). In the oscillator x
never rises alone, because one switch is always closed but for the dead time.
The bench now holds x at 0 V through an NMOS until side A's switch closes.
