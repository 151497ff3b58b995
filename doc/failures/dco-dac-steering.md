# DCO: the DAC's main side ran out of headroom when cold

The DAC steers each unit of tail current either to the feed-forward pair, with its line at VDD on the gate, or to the main pair, whose switches had their gates on steer_ref, VDD/2 from two rhigh resistors with no decoupling. A dco run of the first build at slow process and -40 C gave a least fine range of 15.4% against 22.4% at slow and 125 C (design review of the first transistor loop, finding L6).

With steer_ref near 0.57 V and a threshold near 0.5 V when cold, the main-side source node of every unit steered to the main pair sat below 0.1 V, so its current source (L = 1 um) left saturation and delivered less than its share. The two sides also saw different drain voltages, so a unit's current depended on where it was steered. steer_ref followed VDD, so the logic's supply ripple reached the ring's tuning through every unit on the main side.

Each bit's main-side switches are now driven from the complement of its line, made by one small inverter a bit in `spice/dco.sp`, and steer_ref and its resistors are gone. A steered unit's switch is on with VDD on its gate and sits in triode, so its source node follows the tail that it feeds, near 0.3 V in the worst case, on either side. VDD now reaches the ring only through the gate of a switch in triode, in series with the current source's output resistance.

The DAC was made smaller at the same time (sources of 0.16 by 1.54 um a unit, 134 uA in all at typ by an operating point of one stage) for a gain of at most 0.08% a code at typ. The crossings are recorded in `doc/dco_crossings.md`.
