Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case worked through the plan, the fix that the plan carries, and the test or run in this project that covers it. R1 to R13 come from the first review. S1 to S5 come from a second reading of the plan, in which nothing was simulated.

"Not run yet" means that the part exists or is planned but no test or bench covers the case in this release. Each such case stands in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - R1
     - A gain trim that freezes only the integrator settles at step/Kp whatever the oscillator gain, so 0.6x and 2x gains read alike and the filter is scaled 30x wrong.
     - serious
     - Hold the whole filter output during the ramps, DAC at the held code plus or minus 4 codes for 8 cycles, least-squares slope.
     - Not built yet. The trim and its logic bench cases (oscillator gain 0.5x to 2x, TDC step 2 to 6 ps) are pending.
   * - R2
     - Four binary-weighted band caps give steps from 4.9% to 15.4%, leaving holes between the top bands.
     - serious
     - band[3:0] is decoded in the logic to 15 thermometer units per ring node, each about 9% of the capacitance already switched in.
     - ``dco`` bench at every corner in CI (range_low, range_high, band_overlap) and the tuning-curve plot.
   * - R3
     - A four-step binary band search ends on the bracketing band, up to a whole band step from the target, beyond the fine range.
     - serious
     - Count the neighbouring band and keep the nearer, retry one band before cal_fail.
     - Not built yet. The searches come with the sequencer and are pending.
   * - R4
     - Half a reference cycle is too little for the filter's multiply, add and clamp at the slow corner.
     - serious
     - TDC code captured on the falling edge, retimed on the rising edge, DAC loaded one cycle later (two cycles of loop delay).
     - Built in ``rtl/pll_logic.sv`` and run in the ``loop`` bench. The flow slack rows are pending.
   * - R5
     - div2 on one ring stage only slows that stage by about 2 ps and breaks the phase spacing.
     - serious
     - A divbuf on every stage, three of them dummies.
     - Built in ``spice/dco.sp``. The phases bench is pending.
   * - R6
     - The ring's common mode on div2's MOS tail gates leaves both latches in triode and puts 1.5 V on thin oxide.
     - serious
     - divbuf couples into div2 through cap_cmim with an rppd bias.
     - ``div2`` bench at the three corners in CI, and the run at slow, -40 C, VCC 1.425 V recorded in ``doc/div2_crossing.md``.
   * - R7
     - An 8-bit DAC with a sub-code proportional gain limit-cycles at 13 to 22 ps, and 8-cycle frequency windows read 170 to 270 ppm.
     - serious
     - Fractional integrator bits, a first-order modulator on the DAC LSB, frequency error as a 16-cycle least-squares slope.
     - ``loop`` bench (lock_typ, lock_frequency_typ) at typ: 9.9 ps and 92 ppm over the last 16 cycles in the signoff sim run of 2026-12-20, rerun in CI. The case holds in part: the modulator's saw (9.9 ps of divider phase a DAC code a cycle) leaves the 16-cycle frequency figure little margin against 100 ppm. The cycles and settle benches are pending.
   * - R8
     - Warming by 13 K or a ratio write runs the DAC to a rail and nothing re-acquires.
     - serious
     - Loss of lock and a ratio write restart the sequence from the band search.
     - Not built yet (sequencer), pending.
   * - R9
     - End bands had no margin at the slow and fast corners.
     - serious
     - Band centres from about 1.2 to 4.6 GHz at typ, fine range of at least 10.5%, divider counting to 4 GHz at fast.
     - ``dco`` bench at every corner, ``div2`` bench at 4 GHz.
   * - R10
     - One-device HBT pairs give about 4 ps on the worst phase pair.
     - serious
     - Four repeated npn13G2 instances a side in every ring, divbuf and phase-buffer pair.
     - Built. The phases bench (30 fixed-seed samples) is pending.
   * - R11
     - The whole transistor loop takes 18 to 60 minutes a corner.
     - serious
     - The two-run alternative at every corner, the whole loop at typ only.
     - ``loop`` bench prints its CPU seconds (``loop_cpu_s`` for the transient, ``cpu_s`` with the DCO preset runs). The settle and cycles benches are pending.
   * - R12
     - Restarting the counter alone leaves the first divider edge anywhere in a div2 period.
     - minor
     - div2 and the counter restart together from the logic's div_rst.
     - Built and run in the ``loop`` bench. The model's lock time is pending.
   * - R13
     - The plan gave the rsil spread as 11% where the kit's corners give 14%.
     - minor
     - Corrected in the plan.
     - None needed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - S1
     - The ring drifts about 7 codes per kelvin. With the target midway between bands only about 28 codes remain, so a few kelvin of self-heating rail the DAC, lock is lost and the lanes lose their clock while the band search repeats. Every row runs at one fixed temperature and cannot see it.
     - serious
     - Temperature tracking with a band hand-over that keeps the phase error inside the lock window, in the first release.
     - Not built yet. A model case ramping from -40 to 125 C and back while locked is pending.
   * - S2
     - A count error can keep a band whose top lies just under the target; the DAC search then cannot tell that it points past code 255, the loop rails and slips, and with no acquisition timeout neither lock nor cal_fail is asserted.
     - serious
     - Restart the divider at each count window, test code 0 or 255 before accepting a result, and send an acquisition timeout to the retry or cal_fail.
     - Not built yet (searches and sequencer), pending.
   * - S3
     - Eight cycles of deterministic jitter see at most 17 ps of a 24 ps limit cycle with a 32-cycle period, so the row passes wherever the window falls.
     - serious
     - Measure the peak-to-peak edge error over at least 64 settled cycles of the settle bench at each corner and add the jitter within a reference cycle from the cycles bench.
     - Not built yet (settle and cycles benches), pending.
   * - S4
     - The gain trim fits phase points mostly outside the vernier range, where whole-buffer stages set the slope, while the locked loop sees the vernier step; a 25% gain error moves the bandwidth over 6 MHz.
     - serious
     - Centre each ramp on zero phase, fit only points inside the vernier range, and run the trim in the model on the measured TDC transfer.
     - Not built yet (trim and model), pending.
   * - S5
     - With ideal supplies and the logic in d_cosim drawing nothing, supply coupling from the logic is zero by construction, and the spur row cannot see a dip of up to 130 mV.
     - serious
     - The top-level benches state a package of 0.2 ohm and 1 nH in series with each supply and draw the logic's 13 pC from VDD after every reference edge.
     - Built into the ``loop`` bench. The case held: with 100 pF on VDD the supply rang at 500 MHz by 0.26 V peak to peak and the ring's period moved by 15% (``doc/failures/loop-supply-ringing.md``). VDD now has about 0.9 nF with a damped part, and the same development run shows 22 mV and 1%. The spur and jitter rows of the cycles bench are pending.
