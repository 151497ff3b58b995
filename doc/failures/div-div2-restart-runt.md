# div2: a runt first period after reset at slow, 2.75 GHz

With the counter as cml2cmos's load, the div2 bench at slow (signoff sim, schematic, 2026-12-21) failed at 2.75 GHz. Every release at 0.3 of an input period gave a first output period of 1.6 to 1.7 input cycles instead of 2, while the release at 0.8 and the steady division were right. The differential output of the slave latch crossed zero twice within its first half period. In steady state its high half period dipped from +0.37 V to +0.10 V under clock feed-through, so little margin was left.

The reset devices were the cause. MRM and MRS (hv NMOS, 12 by 0.45 um) load only m_p and out_p, so each latch had a heavy and a light side, and the first regeneration after a release near a clock edge went the wrong way before it settled. The one-sided load had been harmless with the light load on cml2cmos, which changed the reset edge slightly.

Each latch now has an off dummy of the same device on its other side (MDM on m_n, MDS on out_n). With them the div2 bench divides and restarts right at every required frequency and corner (signoff sim, schematic, 2026-12-21):

| corner | 2.0 GHz | 2.75 GHz | 4.0 GHz | restart cycles at 2.75 GHz |
|---|---|---|---|---|
| typ | yes | yes | yes | 1.996, 1.506, 1.999 |
| slow | yes | yes | no (not required) | 1.385, 1.734, 1.392 |
| fast | yes | yes | yes | 1.838, 1.340, 1.839 |
