# Standby current and wake settling

The standby bench (`python3 -m benches.standby`, bench standby) runs the analog top mdll with the logic's outputs as level sources through 500 Ω with 20 ps edges, the reference at 250 MHz with 20 ps edges through 200 Ω, clk_out loaded with 20 fF, and ref_r, early, miss and div_out each into one pdbuf on a separate supply, which stands for the logic's gate inputs. p = 5, s = 0 and inj_en is high. Band and code are those whose free-running ring (sim/ring.py) lies within 1.5 % of 5.0 GHz, searched at the corner from a first guess, with the code kept between 16 and 111.

In standby sleep and rst are high and relock is low, so the ring is stopped with sel high, the replica stage in refbuf is starved off, the divider and retime are held in reset behind the gated clock buffer, and the bias and DAC are off. The reference keeps toggling ref_r. The run starts from the standby operating point, and the supply current is averaged over four whole reference periods after two. The static leakage is the mean over the second and the last quarter of each period, where the reference has been still for a quarter period.

At the sixth reference rising edge sleep falls and relock rises, while rst stays high, as the logic keeps the ring in reset until its wake count has run out. The run goes on for 24 reference cycles. Each of nbias, vn and vp is averaged over every whole reference cycle from the wake edge, which removes the ripple of the ring stages that follow the reference with sel high. The wake count of a node is the number of cycles until every later cycle mean lies within a quarter code of its final value, and a node that is not inside its band for the last four cycles has not settled, so the bench fails. wake_cycles is the largest of the three counts.

The final values are the operating point of the woken IP (sleep low, relock high, rst high) at the band and code. The quarter code of vn and vp is a quarter of their change between the operating points at code and code + 1. nbias does not move with code, so its band is the nbias change that moves vn and vp by a quarter code step, taken from a third operating point in which 20 nA is drawn from nbias, the tighter of the two. In the cycle means at tt the woken ring moves vn and vp by under 5 µV from their operating points, against bands of 100 to 140 µV.

The leakage by block comes from a second standby run on a copy of mdll, ring and divider that the bench writes, in which every leaf instance takes its own supply (a global net vdd_<instance path>). The blocks must add up to the total of the run on the real netlist within 5 %.

## Figures

All from the schematic, runs of `signoff sim signoff/liemdll.toml standby` on the branch standby before the segmented DAC, 2026-12-22.

| corner | band, code | free ring (GHz) | current_ua | static leakage (µA) | wake_cycles (nbias, vn, vp) |
|---|---|---|---|---|---|
| tt | 4, 72 | 4.999 | 1.2085 | 0.071 | 8 (3, 8, 6) |
| ss | 0, 25 | 4.941 | 3.1545 | 2.135 | 13 (3, 13, 10) |
| ff | 6, 22 | 5.024 | 1.3181 | 0.025 | 5 (2, 5, 4) |

The standby current is set by the reference path, not by leakage. Current by block, in µA:

| block | tt whole | tt static | ss whole | ss static | ff whole | ff static |
|---|---|---|---|---|---|---|
| refbuf | 0.9814 | 0.0052 | 1.0035 | 0.0979 | 1.1041 | 0.0002 |
| retime | 0.1614 | 0.0041 | 0.6241 | 0.5111 | 0.1878 | 0.0123 |
| idac | 0.0182 | 0.0182 | 0.2720 | 0.2720 | 0.0033 | 0.0033 |
| outbuf | 0.0082 | 0.0082 | 0.2506 | 0.2506 | | |
| swallow | 0.0081 | 0.0081 | 0.2251 | 0.2251 | | |
| prescaler | 0.0072 | 0.0072 | 0.1957 | 0.1957 | | |
| bbpd | 0.0064 | 0.0064 | 0.1649 | 0.1649 | | |
| bias | 0.0056 | 0.0056 | 0.1489 | 0.1489 | | |
| all others | 0.0120 | 0.0083 | 0.2695 | 0.2687 | | |

refbuf drives ref_r and the replica's input inverter at 250 MHz, about 1 µA of switching current at every corner, and retime's reference delay chain on ref_r adds 0.16 to 0.19 µA. The largest static leaker is idac at tt and retime at ss.

## Failures met

With a maximum step of 10 ps the wake transient at tt stopped on a time step of 1.25e-23 s in the first reference cycles after the wake, and ngspice named node ref. The node is not the cause: the nodes that moved in the last points were those of the detector's sense amplifier, clocked by pd_clock as the woken replica drives ref_g, while pd_data falls at nearly the same time because the ring follows the reference with sel high. A maximum step of 5 ps ran through at tt and ss; 2 ps runs everywhere but costs about 11 s of CPU a reference cycle against 5 s. The bench runs at 5 ps and repeats a run that collapses at the smaller step.

At ff the operating point of the woken IP and of the standby IP failed after gmin and source stepping, with 1 TΩ shunts from every node to ground. The woken operating points take 10 GΩ shunts, which move nbias, vn and vp by about a microvolt. Where the standby operating point fails, the transients start from the one with 10 GΩ shunts (uic) and run with 1 TΩ, so floating nodes begin where the 10 GΩ shunts put them; this applies at ff only.
