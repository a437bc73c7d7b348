# Trim search: the temperature reverted after each reset

The trim search sets the temperature with `option temp` in one ngspice process and changes the trim code with `alterparam` and `reset`. A sweep at 0 and 70 C gave exactly the figures of 27 C, because `reset` restores the temperature of the deck's own `.temp` line.

The search now sets the temperature again after every reset.
