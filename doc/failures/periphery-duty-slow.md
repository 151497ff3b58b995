# phase_buffer: duty cycle collapsed at the slow corner

The first phase_buffer biased its AC-coupled input from a replica inverter (input tied to output) through 100 kohm. At typical the duty cycle at s4 was near 53%, but at the slow corner the output no longer crossed 10% of VDD.

An inverter driven by a 0.4 V sine at 2.5 GHz pulls down harder than it pulls up, so its output averages well below its trip point even with the input centred on it (x1 averaged 0.49 V against a 0.60 V trip). Each later stage adds to the error. A weak cross-coupled pair between two complementary chains latched at typical and was dropped.

Self-biasing the first inverter from its own output fixed the three corners, but the crossing of slow process with -40 C still failed. There VDD (1.14 V) is close to Vtn + |Vtp|, so an inverter held at its trip point carries 11 uA against 65 uA at typical and has almost no gain at 2.5 GHz.

The first stage is now an NMOS common-source amplifier (MA) with an rppd load, self-biased through 100 kohm rhigh, because its gain does not depend on the PMOS being on. It feeds the inverter chain through a second coupling capacitor, and that first inverter is self-biased too. The duty cycle at s4 is 50.5% at typical, 52.0% at slow and 50.2% at fast, and 53.4% at slow process and -40 C (schematic, `benches/periphery.py`). At 2.75 GHz in that crossing the buffer still works, with 58% duty and 141 ps edges.
