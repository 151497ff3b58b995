# Supply ripple in the loop deck

The transistor benches of the whole loop (loop and cycles) feed the die through a package model: VDD, VCC and the die ground each reach the board through 0.2 ohm and 1 nH, so every supply loop has 2 nH. The logic runs in d_cosim and draws nothing, so its 13 pC a cycle is drawn from VDD into the die ground after every reference edge. Every on-die block, the lane loads and the logic's kit cells sit on the die ground `vss`, and the reference source sits on the board.

The decoupling in `spice/pll_top.sp` is sized for those 2 nH:

| supply | direct | damped bank | series resistor |
|---|---|---|---|
| VDD | 100 pF MIM and 400 pF thin-oxide NMOS | 800 pF thin-oxide NMOS | 1.05 ohm of rsil |
| VCC | 100 pF MIM | 300 pF MIM | 2.9 ohm of rsil |

An RLC model of the package with the logic's pulse (13 pC, 0.1 ns rise, 0.5 ns fall, every 8 ns) chose the split. With the earlier 0.9 nF on VDD and 100 pF on VCC, and the ground given its own 1 nH, that model gave 31 mV peak to peak on VDD - VSS and 23 mV on VCC - VSS, and the VDD tank sat near 119 MHz beside the logic's 125 MHz. The banks above bring the model to 21 mV and 11 mV, with the VDD tank near 100 MHz and well damped. VCC stays off thin oxide, so its bank is MIM only.

## Held-open run

The loop bench's held-open run measures the supplies over one whole reference cycle while the DAC holds a code and the dividers restart. The run below is `signoff sim signoff/pll.toml loop --corner typ` of 2026-12-21 (schematic, band 7, code 135, the first-build TDC and logic):

| quantity | peak to peak |
|---|---|
| VDD at the die, to the board | 15.3 mV |
| VCC at the die, to the board | 9.1 mV |
| VSS bounce, to the board | 10.8 mV |
| VDD - VSS | 19.3 mV |
| VCC - VSS | 9.1 mV |
| ring period (phase0) | 398.3 to 401.9 ps (0.9%) |

The held-open run of the loop bench with the DCO, divider and logic of 2026-12-21 and the binary TDC (signoff sim, typ, schematic, 2026-12-21, band 8, codes 146 and 152) read the cycle after the dividers' release:

| quantity | peak to peak |
|---|---|
| VDD at the die, to the board | 86.8 mV |
| VCC at the die, to the board | 86.1 mV |
| VSS bounce, to the board | 86.0 mV |
| VDD - VSS | 19.5 mV |
| VCC - VSS | 7.8 mV |
| ring period (phase0) | 397.3 to 402.2 ps (1.2%) |

The die's rails moved together by about 87 mV against the board in that cycle, while the supplies across the die stayed near 20 and 8 mV. The bounce came from the logic's drives, which d_cosim's bridges drove against the board: every switching line kicked a 21 GHz ringing of the die on the package wires (doc/failures/loop-die-ground-bridges.md). The drives now sit on the die ground and each rail's pin has 0.5 pF to the board. A development run of the loop bench's held-open deck at band 8, code 152 (typ, schematic, 2026-12-21, trap) then read, over the cycle after the release:

| quantity | peak to peak |
|---|---|
| VDD at the die, to the board | 12.9 mV |
| VCC at the die, to the board | 7.8 mV |
| VSS bounce, to the board | 9.0 mV |
| VDD - VSS | 19.5 mV |
| VCC - VSS | 7.8 mV |
| ring period (phase0) | 397.5 to 401.7 ps (1.1%) |

The held-open run at the same code with Gear integration in the loop bench's run of the same day (signoff sim) read 13.4, 8.4 and 9.6 mV against the board and the same 19.5 and 7.8 mV across the die, with the ring's period between 398.0 and 401.4 ps.

The ring's period moves with the supplies by about 1% within a reference cycle, against the 15% that undamped decoupling gave (doc/failures/loop-supply-ringing.md). The bench prints these figures on every run as `open_*_ripple_mv`, `open_period_min_ps` and `open_period_max_ps`.
