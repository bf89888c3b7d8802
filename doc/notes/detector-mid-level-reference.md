# Detector: comparison against a mid-supply level

A variant of bbpd whose clock-side input device sat on a mid-supply level from a resistive divider, instead of on clk, flipped at a pin skew of +11.9 ps at band 0 (tt, schematic, scratch run on the ring cells of the attempts in detector-random-offset.md). The amplifier decides some 12 ps after its clock crosses mid-supply, once the tail is on and the input pair has integrated, so the data edge is sampled that much after the clock edge. The delay follows the corner and the edge rates, so no fixed trim would hold.

The delivered bbpd compares d with clk itself, so both inputs ramp through the same integration window and the amplifier balances where the two buffered edges coincide. On the same cells it flipped at a pin skew of -0.59 ps, and the whole offset through the mux paths was -0.74 ps.
