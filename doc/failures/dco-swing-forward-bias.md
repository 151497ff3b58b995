# DCO: swing outside its window and HBTs forward biased

The dco bench's new swing and forward bias figures (2026-12-22, schematic, `dco_swing.md`) miss their rows at every corner. The least swing on the band nearest 2.5 GHz is 0.201 V at typ and 0.135 V at fast against at least 0.28 V, and 0.296 V at slow meets it. The largest base-collector forward bias is 0.525, 0.605 and 0.443 V at typ, slow and fast against at most 0.3 V.

Causes:

- The ring current comes from the near-PTAT bias, so the swing over rsil loads runs from 0.134 V (slow, -40 C) to 0.356 V (slow, 125 C).
- divbuf's shared resistor XRS lowers its collectors below the ring nodes on its bases, which gives the largest forward bias at every corner (0.40 to 0.64 V).
- The phase buffers swing their collectors by more than the ring (0.37 to 0.54 V).
- In the ring itself the forward bias is 1.02 to 1.11 times the swing of the same hold, and 1.35 to 1.57 times the least swing of the gain band. The two rows cannot both be met by the ring's current alone.

Not yet tried:

- The swing servo against an rsil replica, with the DAC units mirroring a reference of their own length.
- divbuf without XRS, since div2 takes its output through coupling capacitors.
- Phase buffers with a smaller collector swing and more gain in their inverters.
