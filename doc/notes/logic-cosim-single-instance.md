# One d_cosim sequencer per ngspice run

A deck with two instances of `sequencer_rtl` stops with a segmentation fault after the message "This VVP simulation has already run and can not be reused". Icarus runs inside ngspice as the shared library libvvp, which holds one simulation per process, so every instance after the first has no simulation to attach to.

A bench that needs two sequencers, such as the wake-up bench with its reference macro, must use the gate netlist (`sequencer`) for both, or for all but one. The crash gives ngspice a non-zero exit status, so such a deck fails rather than passing silently.
