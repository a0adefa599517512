# Wake-up at every enable phase

## Failure

With EN 130 ns after the CLK edge that the synchroniser samples, the wakeup deck stopped at tt (design review, W2) with "timestep too small" at node iref, at the enable instant. The sign-off bench places its two tested macros 10 ns after and 10 ns before that edge, so it never met the case. At the slow corners the same phase ran.

Once the fixture was mended, the sign-off wakeup bench read READY of the macro enabled 10 ns before the sampled edge at 410.0 ns instead of 210 ns at tt, one clock period late, while the other corners read 210 ns (`signoff sim signoff/coobiq.toml wakeup --corner tt`). The same deck had read 210.4 ns before the clock generator's input delay was added.

## Cause

The bench drew IREF from an ideal current source, so the pin had no capacitance to ground. As EN closes the branches, the pin's voltage must follow the master diode at once, and ngspice could not find a step small enough.

The late READY is numerical. The clock-gate latch (sg13g2_dllrq_1) of that macro lost its state as CLK rose, so the first gated clock edge was missed. With the trapezoidal rule and 1 ns steps the latch dropped, while the same deck held it with 0.2 ns steps and with gear integration at 1 ns steps (transient runs of the sign-off deck outside the project, with the latch's nets saved). The trapezoidal rule rings on the latch's stiff nodes at the clock edge.

## Fix

The fixture draws IREF from a model of the power manager's reference mirror (benches/fixture.spice, `reference_mirror`): the 10 uA source with 20 MOhm of output resistance, which adds 33 nA at the pin's 0.65 V, and 0.2 pF of wiring on the pin. Every macro of the wakeup and powerdown benches takes its own copy, and the powerdown bench subtracts the current that it measures at each IREF pin, not the nominal 10 uA.

The wakeup deck integrates with gear (`.option method=gear`) and keeps its 1 ns steps. It costs about 15 % more time than the trapezoidal rule.

`make wake-sweep` runs the deck at tt, ss_cold and ss_hot with EN stepped across one clock period in eight steps of 25 ns, including the 130 ns that stopped. All 24 steps ran (both OTAs from their extracted layout), with READY 220.4 to 395.7 ns after EN and errors of at most 0.029 % and 0.033 mV. The results are in doc/corners.rst.
