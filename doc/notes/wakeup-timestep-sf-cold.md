# Wake-up bench misread with long time steps

## Failure

At the crossing sf_cold (slow NMOS, fast PMOS, 1.08 V, -20 C) the wakeup bench stopped at 3.2507 us with "Timestep too small ... trouble with node iref", so wake_time, wake_bias and wake_ota gave no value there. The run was the wakeup part of `make crossings` (`signoff sim signoff/crossings.toml wakeup --corner sf_cold`) with both OTAs extracted. The other bench runs at that corner, and the wakeup bench at the other crossings, ran through.

In the sign-off run with both OTAs extracted (`signoff run signoff/coobiq.toml`, started before the fix), the same deck read wake_time 1010.4 ns at tt, over the 1000 ns row. The tested macro whose EN rises 10 ns before a CLK edge raised READY 1010.4 ns after EN instead of about 610 ns, two clock periods late, while the other tested macro and the other three corners read 790 ns.

## Cause

The stop is numerical. 3.2507 us is a rising CLK edge about 200 ns after the tested macros are enabled, where their clock generators start. The deck let trapezoidal integration take steps of up to 2 ns between edges. A copy of the deck with 1 pF added on the IREF pin stopped at the same instant, on the bench clock buffer's inner node instead, so no single node of the macro is at fault.

## Fix

The wakeup deck holds its steps to 1 ns (`tran 2n 4.5u 0 1n`). The copy of the sf_cold deck with that change ran through and read 790.5 ns, 0.0010 % and 0.0003 mV. At tt the changed deck read 790.4 ns, with 610.4 ns for the macro enabled before the edge (`signoff sim signoff/coobiq.toml wakeup --corner tt`). With 1 ns steps, that macro reads 610.1 to 610.7 ns at all eight crossings. The late READY at tt was not traced further than the step size, because the bench saves only EN, PRESET and READY of each macro. The run takes about 1.6 times as many time points. The figures of every corner with the changed deck are in doc/corners.rst and the README.
