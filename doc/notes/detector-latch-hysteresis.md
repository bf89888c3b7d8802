# Detector: decision that depended on the previous one

The first bbpd drove a NAND latch directly from the two sense amplifier outputs. The two latch gates then loaded the amplifier outputs differently according to the decision they held, so the detector flipped at -0.822 ps skew after a late decision and at -0.429 ps after an early one (band 0, tt, schematic, an earlier state of the ring cells). A bang-bang detector with 0.39 ps of hysteresis adds that much dead band to the loop.

Each amplifier output now drives one inverter, both in the same state until the decision, and a latch of two NOR gates follows. With them, the flips after both presets lie in the same 0.000015 ps interval (band 0, tt, schematic).
