# settle: the behavioural oscillator's count had no operating point

The settle bench integrates the behavioural oscillator's phase on a 1 pF capacitor (node `cycles`), driven by a behavioural current of 1 pA for each hertz. Its first deck drove that current at the operating point too. There the capacitor is open and only the 1e15 ohm leak holds the node, so the count sat near 2.5e12 V, the divider's pulse expression followed it, and ngspice failed with "Transient op failed, timestep too small" and a singular matrix inside the TDC (development run at typ, 2026-12-21, first-build TDC and logic).

The integrating term is now multiplied by `time > 0`, so at the operating point the count is held by the restart term alone, and the transient starts from it.
