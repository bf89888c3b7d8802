# Standby current and wake settling

The standby bench (`python3 -m benches.standby`, bench standby) runs the analog top mdll with the logic's outputs as level sources through 500 Ω with 20 ps edges, the reference at 250 MHz with 20 ps edges through 200 Ω, clk_out loaded with 20 fF, and ref_r, early, miss and div_out each into one pdbuf on a separate supply, which stands for the logic's gate inputs. p = 5, s = 0 and inj_en is high. Band and code are those whose free-running ring (sim/ring.py) lies within 1.5 % of 5.0 GHz, searched at the corner from a first guess, with the code kept between 16 and 111.

In standby sleep and rst are high and relock is low, so the ring is stopped with sel high, the replica stages in refbuf are starved off, the divider and retime are held in reset behind the gated clock buffer, and the bias and DAC are off. The reference keeps toggling ref_r. The run starts from the standby operating point, and the supply current is averaged over four whole reference periods after two. The static leakage is the mean over the second and the last quarter of each period, where the reference has been still for a quarter period.

At the sixth reference rising edge sleep falls and relock rises, while rst stays high, as the logic keeps the ring in reset until its wake count has run out. The run goes on for 40 reference cycles. Each of nbias, vn and vp is averaged over every whole reference cycle from the wake edge, which removes the ripple of the ring stages that follow the reference with sel high. The wake count of a node is the number of cycles until every later cycle mean lies within a quarter code of its final value. A node that is not inside its band for the last four cycles has not settled, and the bench then fails. wake_cycles is the largest of the three counts. The starving gates of the refbuf replica (vn_replica and vp_replica, behind their own RC from vn and vp) are counted the same way and printed beside it, or logged as not settled.

The final values are the operating point of the woken bias and DAC (sleep low into bias and idac, relock high, rst high) at the band and code, with the ring, refbuf and divider kept asleep, since their gates on vn and vp draw no current and the woken ring's bistable stages stopped the operating point at ff. The quarter code of vn and vp is a quarter of their change between the operating points at code and code + 1. nbias does not move with code, so its band is the nbias change that moves vn and vp by a quarter code step, taken from a third operating point in which 20 nA is drawn from nbias, the tighter of the two. At tt the cycle means of the woken IP, whose ring stages follow the reference, end within 20 µV of these operating points, against bands of 40 to 140 µV.

The current by block comes from a second standby run on a copy of mdll, ring and divider that the bench writes, in which every leaf instance takes its own supply (a global net vdd_<instance path>). The blocks must add up to the total of the run on the real netlist within 5 %.

## Figures

All from the schematic, runs of `signoff sim signoff/liemdll.toml standby --corner C`, 2026-12-22, runs A to D on the branches standby and wake and run E on the branch tun. The ring and refbuf changed between the runs.

| run | corner | band, code | free ring (GHz) | current_ua | static leakage (µA) | wake_cycles (nbias, vn, vp) | replica (vn, vp) |
|---|---|---|---|---|---|---|---|
| A, one replica stage | tt | 4, 72 | 4.999 | 1.2085 | 0.071 | 8 (3, 8, 6) | |
| A | ss | 0, 25 | 4.941 | 3.1545 | 2.135 | 13 (3, 13, 10) | |
| A | ff | 6, 22 | 5.024 | 1.3181 | 0.025 | 5 (2, 5, 4) | |
| B, three replica stages behind 50 kΩ and 200 fF | tt | 4, 94 | 5.013 | 2.0366 | 0.100 | 20 (3, 20, 17) | 26, 24 |
| B | ss | 0, 39 | 5.045 | 4.4386 | 2.747 | 28 (4, 28, 24) | not settled in 32 |
| C, final front end and retime | tt | 4, 72 | 4.939 | 2.0467 | 0.103 | 20 (3, 20, 17) | 26, 24 |
| C | ss | 0, 25 | 5.017 | 4.6248 | 2.939 | 28 (3, 28, 24) | 36, 33 |
| C | ff | 6, 59 | 5.002 | 2.2685 | 0.018 | 13 (2, 13, 11) | 18, 17 |
| D, replica driver gated and replica RC bypassed on relock | tt | 3, 81 | 5.015 | 1.0078 | 0.095 | 10 (7, 10, 8) | 11, 8 |
| E, present ring (stage 2 doubled, band switches six times wider) | ss | 0, 111 | 5.009 | 3.9898 | 3.182 | 15 (9, 15, 11) | 15, 11 |
| E | ff | 4, 101 | 5.012 | 1.0799 | 0.038 | 7 (6, 7, 6) | 7, 6 |
| E, sign-off run of `.ci/run` | tt | 2, 92 | 5.023 | 1.0117 | 0.099 | 10 (7, 10, 8) | 10, 8 |

Run D is the branch wake at f23de8c on main 314eab6, with the segmented DAC, the replica driver as a NAND of ref_r and the replica's own inverted sleep, and transmission gates across Rvn and Rvp on relock. Its settling bands were 169.8 µV on nbias, 108.0 µV on vn and 145.8 µV on vp. In run D refbuf draws 0.772 µA and retime 0.161 µA, every other block 0.011 µA or less. The ss and ff runs of D were not made before work stopped. Run E is the branch tun at 1c21778, the design of run D with stage 2 of the ring doubled and the band switches six times wider. Its tt run has not been made. Its settling bands were 192.0 µV on nbias, 85.8 µV on vn and 149.4 µV on vp at ss, and 137.7, 96.0 and 115.9 µV at ff. At ss refbuf draws 1.151 µA (0.455 static), retime 0.637 µA (0.524 static), outbuf, bbpd, the swallow counter and the prescaler 0.20 to 0.25 µA each, each detector buffer 0.163 µA, bias 0.149 µA, each of the five starved stage copies 0.12 µA and idac 0.118 µA, so 3.18 of the 3.99 µA is static. At ff refbuf draws 0.850 µA and retime 0.193 µA, nearly all of it switching, and every other block is below 0.004 µA. idac comes out at -0.0036 µA there, as in run C. Run A is the ring and refbuf of the first transistor loop, run B the front end with three stage-3 copies and their replica (main at 1179d45), run C main at 20fc5da with the final front end and the reworked retime block, still with the binary DAC. The segmented DAC had not reached main when these runs were made, so no figure here includes it. A tt run after it was merged (main at df7eb26) found band 4 code 82 (5.003 GHz) and settling bands of 169.0 µV on nbias, 107.7 µV on vn and 145.4 µV on vp, but its wake run had not finished when work stopped, so it gives no current or wake figure.

The ff run of C took 13.7 minutes, since its wake run collapsed at 5 ps and ran again at 3 ps; tt and ss took 6.6 and about 6 minutes. At ff the idac's static figure comes out at -0.015 µA, because the run starts from the operating point with 10 GΩ shunts and the DAC's nodes are still relaxing in the measured window.

The standby current is set by the reference path, not by leakage. In run C at tt refbuf draws 1.808 µA and retime 0.161 µA, nearly all of it switching, and every other block is below 0.02 µA. The largest static leaker at tt is refbuf (0.024 µA), then idac (0.018 µA). At ss the static part grows to 2.94 µA, led by retime (0.523 µA), refbuf (0.482 µA) and idac (0.272 µA).

## Findings

refbuf's replica driver (Nn3, Np3, 8 fins each in run B) toggles ref_rb at 250 MHz in standby into the gates of the three replica stages (3 × 54 fins, about 10 fF), although they are starved off. That is about 1.6 µA at tt, most of the standby current. Holding ref_rb high in standby, by making the replica driver a NAND of ref_r and the inverted sleep, would remove it, and the clamps already hold ref_g low.

The replica's RC (Rvn, Rvp 50 kΩ, Cvn, Cvp 200 fF, about 10 ns) sets the wake time in run B. vn and vp now charge the two 200 fF capacitors through 50 kΩ from the DAC's diode nodes, so their tails follow the replica's time constant, and the replica's own gates need 26 cycles at tt and more than 28 at ss. A bypass of Rvn and Rvp while relock is high, as in the DAC's filter, would bring the wake back toward run A.

Both changes are in the design from run D. The replica driver is a NAND of ref_r and sleep_b, the replica's own inverted sleep, with a 16-fin series pair in place of the old 8-fin nmos and the old 8-fin pmos beside a 1-fin pmos that holds ref_rb high in standby. 4-fin transmission gates close across Rvn and Rvp while relock is high, and refbuf has a relock port that mdll drives. At tt current_ua fell from 2.0467 (run C) to 1.0078 and wake_cycles from 20 to 10, with the replica's gates settled in 11 and 8 cycles instead of 26 and 24. An earlier scratch copy of run C with the same change gave 0.8592 µA and 10 cycles.

The bypass passes the replica's kick to vn and vp while relock is high, so it must be open (relock low) whenever the ring runs with injection in tracking. The logic drives relock from its coarse state (gain below the fine gain, 6), and the loop bench sets relock the same way in its held levels, so the bypass is open at the tracking gain of 9 but closed during coarse acquisition, while the ring already runs with injection and the DAC's own filter bypass is also closed. The kick during coarse acquisition has not been measured.

The tuning bench at tt on run D gave pin_slope_mv_per_ps 7.68 and period_shift_ps 0.03, the same as on main. ref_rb's edges were not compared with the old inverter's directly, and the mismatch bench, which would see a change of the replica's input edge, was not run.

## Failures met

With a maximum step of 10 ps the wake transient at tt stopped on a time step of 1.25e-23 s in the first reference cycles after the wake, and ngspice named node ref. The node is not the cause: the nodes that moved in the last points were those of the detector's sense amplifier, clocked by pd_clock as the woken replica drives ref_g, while pd_data falls at nearly the same time because the ring follows the reference with sel high. 5 ps ran through at tt and ss, while ff needed 3 ps (4 ps failed there); 2 ps runs everywhere but costs about 11 s of CPU a reference cycle against 5 s. The bench runs at 5 ps and repeats a run that collapses at 3 ps, then at 2 ps.

On the present ring the ff run of E took 29.4 minutes of the bench's 30, 29.3 of them CPU. The search for band and code needed seven free-running runs, about 5 minutes, from the old first guess of band 6 code 64 to band 4 code 101, and the wake run collapsed at 5 ps and then at 3 ps before it ran through at 2 ps. In the rerun below the 3 ps try collapsed at 40.6 ns, four reference cycles after the wake. The first guesses at ss and ff are now the points where the search ended, band 0 code 111 and band 4 code 101, and a rerun at ff with them gave the same figures in 26.7 minutes. The wake run at ff now starts at 2 ps, since the two tries above it took about 5 minutes. With both changes the ff run gave the same figures again in 21.3 minutes, 16.7 of them in the wake run. At ss the new first guess gave the same figures in 8.0 minutes against 9.8.

At ff the operating point of the woken IP and of the standby IP failed after gmin and source stepping, with 1 TΩ shunts from every node to ground. 10 GΩ shunts let the woken point converge with the first ring, but not with the ring of run B, whose starved stages have hysteresis, so the woken operating points now keep the ring, refbuf and divider asleep and take 10 GΩ shunts, which move nbias, vn and vp by about a microvolt. Where the standby operating point fails, the transients start from the one with 10 GΩ shunts (uic) and run with 1 TΩ, so floating nodes begin where the 10 GΩ shunts put them; this applies at ff only.

The runs with the nbias keeper in standby are in doc/notes/standby-keeper.md.
