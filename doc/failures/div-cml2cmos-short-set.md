# cml2cmos: the latch was never set at slow, 2.75 GHz

The first cml2cmos with a latch made its set and clear windows short with a high-trip inverter straight after each mirror output x (1.6/0.3 um, the NMOS 0.39 um long). In the divider bench at slow (`signoff sim`, schematic, commit d6c5d71, 2026-12-22) div gave no edge at all at 2.75 GHz, seven miscounts, while 2.0 GHz and every ratio at typ counted right.

A rerun of that deck with more nodes saved showed the cause. With div2's real output, about 0.33 V of swing at slow, x reached only 0.96 V against a VDD of 1.14 V. The high-trip inverter then pulled its output down for about 100 ps of each period and never fully, so the set PMOS raised q to about 0.78 V before the window closed. The counter clock peaked at 0.8 V and the counter stood still. A development deck that drove cml2cmos from an ideal 0.4 V source had not shown it, since there x reached 1.11 V.

The first inverter now trips near the middle of x's swing (1.2/0.3 um), and the windows are narrowed after it by skewed inverters on full-swing signals (see the note on div's duty). In a development deck of the bench's run at slow and 2.75 GHz (22 ns, commit 5485c1c) the set window is then 0.33 and the clear window 0.37 of a period, and the divider bench counted every ratio at every corner (`signoff sim`, commit 5485c1c, 2026-12-22).
