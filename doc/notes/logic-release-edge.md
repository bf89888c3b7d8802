# Release of the ring against the reference edge

The retime block holds sel high while rst is high and clears the hold on the first falling n1 after rst falls. While sel is high, n1 is the inverse of ref_g, so n1 falls a few picoseconds after each rising reference edge. The logic released run (rst falls) on the same rising edge of ref_r that clocks it, so rst fell within picoseconds of n1.

With the clock buffer on ref_r in the loop deck (tt), rst fell at 8.559 ns and n1 at about 8.56 ns. The hold cleared 100 ps late, sel fell at 8.656 ns, and the ring started from no reference edge. The first decision the integrator counted was then made on that start and was late while the ring ran 2 codes fast, so the first step of the lock run went the wrong way (80.85 to 81.85, run tt2 of the loop bench).

run now leaves liemdll_ctrl on the falling edge of the reference, half a period after the edge that decides it. rst then falls while ref_g is low, and the hold clears on the next rising reference edge, so the ring restarts from the reference. The edge after that is the first framed injection, and its decision is read one edge later, so the integrator ignores the decisions read at the two edges after the release. In a 12-cycle lock run at tt from 80.85 the first three acted decisions were early and the code fell to 77.85 before the first reversal.
