# Divider and select start sequence

While rst is high the retime block holds selb low and sel high, so the injection mux passes only the gated reference and n1 follows NOT ref_g at 250 MHz with the ring stopped. The prescaler holds its clock low and sits in state 000 with its half-rate clock low, and the swallow counter holds P, S and its first-period flag. Their outputs are then static, tc is high and the edge detector in the retime block has seen tc high, so no select can fire.

The logic drops rst just after a falling edge of ref_r, while n1 is high and n2 is low. Two flip-flops stretch the hold until the next falling edge of n1, which is the edge that the next rising ref_g causes (the start edge). In the retime block a flip-flop clocked on the falling n1 keeps selb low until that edge, so the reference pulls n1 low once more and selb then rises and sel falls, which hands n1 to the ring. In the prescaler a flip-flop clocked on the rising clk (n2 through the clock buffer) keeps the clock gate closed until the rising n2 of the same edge. rst must therefore not fall between a falling n1 and the rising n2 after it, a window of up to 400 ps while the ring is held, or the prescaler starts a ring cycle before the retime (doc/notes/divider-start-count.md).

The prescaler counts the falling edges of n2, which follow the rising edges of n1 by one stage. Its reset state is the end of the first period of a count: it decides that period's modulus from mc on the first counted edge, so its output first rises on the first (divide by 4) or second (divide by 5) counted edge, as if the period had begun three counted edges before the first real one. The next count therefore begins on counted edge N - 3, and tc, which rises two edges into the first period of each count when the prescaler output falls, rises after the rising n1 number N - 1. The retime block arms on that tc while n1 is low and sets sel on rising n1 number N, then clears it on the next falling n1, which the reference edge makes. Every later select comes N ring cycles after the one before.

The divider bench shows the sequence in its select-path runs: rst falls 50 ps after the first falling edge of the reference, each reference period after the start edge must hold exactly N rising edges on n1 and on n2, and the first select must frame the Nth rising n1 after the start edge.

The divider bench's select runs at 3 GHz (div_tt and div_ss, N = 12) once found 11 rising edges in the first reference period, because the bench then dropped rst while the reference was high and before the held n2 had risen. The cause and the fix are in doc/notes/divider-start-count.md.
