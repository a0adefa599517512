# Output window closed at the CLK edge

## Failure

The window bench (benches/window.sp, `signoff sim signoff/coobiq.toml window --corner tt`) found that VOUT left the 0.25 mV band around its held value only 0.19 ns after the CLK pin rose at tt, and 0.32 ns after it at ff_hot. An ADC that samples on the rising CLK edge, with any delay of its own, would read VOUT as it moves.

## Cause

The clock generator follows CK within a few gate delays, so P2E and P2V fall 0.2 to 1 ns after the CLK pin rises. P2V opens the virtual-ground switches of C1, C3 and C4, and C3's signal plate is still on V2 until P2 falls, so the switch charge kicks V2 by about 0.5 mV within P2E's own edge. P2 then releases C3's output switch about 1 ns later, which dips V2 by 1 to 3 mV. A longer lead between P2E and P2 moves only the second event, and the window would still end at the first.

The same kick made the first definition of the window meaningless. Read where P2E is halfway down, the reference value already lay partway down the 0.5 mV step, so the held value before the edge fell outside the band and the low end read a window of 0.5 ns. The bench now reads the held value where P2E starts to fall, at 90 % of its high level.

## Fix

The clock generator delays CK by about 4 ns (45 kOhm of rppd and 120 fF of cap_cmim ahead of its input inverter), so both phases, and with them the whole window, move 4 ns later against the CLK pin. At tt the window now runs from 41.3 ns after the CLK fall to 4.6 ns after the CLK rise, 63.5 ns in all. The clock generator's delayed PRESET (now 45 kOhm and 180 fF) and the biquad's preset release (45 kOhm and 250 fF) were lengthened with it, so that both still fall after the preset's last P2E, with the same resistor so that they track the input delay over the corners.

The window's start is set by the kick that C3 puts on V2 as phase 2 begins (up to about 20 mV at the ends of the range), which OTA2 must recover to within the band. In the clean-clone CI run of 2026-12-26 (both OTAs from their extracted layout, the other blocks schematic) the window starts 40.0 to 59.0 ns after the CLK fall and ends 3.3 to 7.7 ns after the CLK rise over the four corners, 48.1 to 63.5 ns long (shortest at ss_hot at the 0.65 V end).
