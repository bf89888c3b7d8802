# Select window close at 5 GHz

The reference branch of the mux holds n1 low until sel falls, and the ring branch's pull-up stays cut until then. The window must therefore close before the ring wants n1 to rise again, which is when fb falls two stages after the injected falling n1. The plan asks that selb rise and sel fall, each through vdd/2, at least 15 ps before that fb fall, at every corner at 5.0 GHz.

The divider bench prints close_margin_ps, the least over the judged injections of the falling fb after the injected falling n1 less the later of the rising selb and the falling sel of that window. An injection is judged when the rising ref_g came after the rising sel that opened its window, so that the reference edge made the falling n1, and the ring's own fb rose before the window closed. The restart edge after reset and the select-timed edges of a reference that rose before its window opened are left out. So is a reference early enough to pull n1 low before the ring's own fb rose. n2 then turns back, fb stays low until the window closes, and no fall of fb follows the injection to race the close. The injections come from the two 5 GHz runs that already give retime_margin_ps: the select run (two late periods, the ring stalled until the reference) and the timed run (three late periods, one at lock and one 11 to 13 ps early). The period of the timed run aimed at 36 ps early is select-timed at tt and ss and comes before the ring's own fb edge at ff (doc/notes/divider-miss-flop.md).

## Present retime

At ss the window closes about 20 ps after the fall of fb, so n1 stays low that much longer than the ring would hold it and the ring's next rise waits for sel. selb rises 55.5 to 58.8 ps after the injected falling n1, through the precharge stack of two 4-fin devices, onto the gates of the 20-fin and 6-fin sel inverter and of two of the mux's 24-fin select devices. sel then falls about 24 ps later, through the 6-fin pull-down of an inverter skewed for the rising sel, with the gates of the other two 24-fin select devices on it. The close is late by both steps.

Edges after the injected falling n1 at ss, select run and timed run at 5.0 GHz (band 0 code 127, free ring 5.079 GHz), schematic:

| injection | rising n2 | falling fb | rising selb | falling sel | margin |
|---|---|---|---|---|---|
| late reference, five periods | 38.2 ps | 62.5 ps | 58.8 ps | 82.4 to 82.5 ps | -20.0 to -19.9 ps |
| reference at lock | 36.0 ps | 60.0 ps | 56.1 ps | 79.8 ps | -19.7 ps |
| reference 11.2 ps early | 32.6 ps | 56.1 ps | 55.5 ps | 79.1 ps | -23.0 ps |

The fix is in the retime block's close path, a wider precharge of selb and a stronger sel pull-down, traded against the opening margin that retime_margin_ps holds. The table above and the figures below are from the retime before that fix.

## Fix

The selb precharge went from two 4-fin devices to two 12-fin devices, the sel pull-down from 6 to 12 fins, and the selb evaluation pair from 10 to 14 fins, so that the wider precharge does not slow the opening. Open runs of the divider bench's select run at 5.0 GHz (N = 20, the reference late every period, schematic, 2026-12-23) on the ring with the narrower band switches and wider DAC diodes gave these edges after the injected falling n1:

| run | rising selb | falling sel | falling fb | close margin | opening margin |
|---|---|---|---|---|---|
| ss, precharge 16 fins, sel pull-down 16 fins | 22.5 ps | 30.5 ps | 61.5 ps | 31.0 ps | 18.0 ps |
| ss, the sizes above | 28.5 ps | 38.9 ps | 59.5 ps | 20.6 ps | 28.3 ps |
| ss, the sizes above, inner mux nodes clamped to their ring-cycle level | 27.9 ps | 38.2 ps | 59.6 ps | 21.3 ps | 28.7 ps |

The opening margin is two stage delays less the rising n1 to rising sel, as retime_margin_ps takes it from the select run. The first sizing cost 12 ps of opening margin for 10 ps of closing margin that was not needed. With the chosen sizes the n1 low phase of the injected cycle at ss is 101.5 ps against 101.7 ps in the ring's own cycles, where the old retime held it 14.4 ps longer. Clamping the ring branch's inner pmos node low during the window, as it sits in a ring cycle, lengthened the injected low phase to 109.2 ps, since the pull-up stack then has to charge it before n1 can rise, so the clamps are as before. On the final ring the same runs gave close margins of 37.3 ps (tt), 20.1 ps (ss) and 52.0 ps (ff) and opening margins of 37.7, 26.3 and 49.8 ps, with the DAC base at 60 units; the divider bench's close_margin_ps in the sign-off run gives the figures of the landed design.

With the earlier close, n1 turns at about 60 mV at ss in the injected cycle, as it does in the ring's own cycles, and no longer settles to 2 % of vdd, so the divider bench's n1_low_max_mv now starts the low phase at n1's first minimum after the injected edge.

## Figures

| corner | close_margin_ps | retime_margin_ps | other figures | run |
|---|---|---|---|---|
| tt | 1.3 | 37.7 | ratio_errors 0, edge_count_errors 0, n1_low_max_mv 41.8, miss_errors 0, control_errors 0 | `signoff sim signoff/liemdll.toml divider --corner tt`, 27.6 minutes of simulator CPU |
| ss | -23.0 | 29.9 | ratio_errors 0, edge_count_errors 0, n1_low_max_mv 39.7, miss_errors 0, control_errors 0 | `signoff sim signoff/liemdll.toml divider --corner ss`, 36.8 minutes of simulator CPU |
| ff | 17.0 | 47.4 | miss_errors 1; ratio_errors 0 in the runs that finished | the same at ff stopped in the timed run, on the reference that came before the ring's own fb edge, which the bench then still judged; these figures come from that run's select and timed waveforms, read after the run with the present bench code, and its 3 GHz select run did not run |

Every figure is from the schematic of the present circuits, 2026-12-23. At every corner the worst injection is the timed run's reference 11.4 (tt), 11.2 (ss) and 13.0 ps (ff) early, after which fb falls sooner than after the injection at lock, by 3.9 ps at ss and 5.7 ps at ff. The close margin misses its 15 ps at tt by 13.7 ps and at ss by 38.0 ps, and is met at ff by 2.0 ps.

## Select runs alone

While the retime is resized, the select run and the timed run at 5.0 GHz can run alone:

```
python3 -m benches.divider --select-only
```

It reads the same environment as under `signoff sim` (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_RES_FACTOR, SIGNOFF_CAP_FACTOR, SIGNOFF_WIRE_CAP), for example the header.spice and cells.spice that a `signoff sim` run of the divider bench leaves in build/signoff/liemdll.sim.divider/spec/divider/CORNER/. cells.spice is a copy of the cells at that run, so a resized retime needs a new one, or a netlist that includes the cells of circuits/ directly. It chooses the band and code as the bench does and prints retime_margin_ps, close_margin_ps and miss_errors at 5.0 GHz. At ss it took 497 s of simulator CPU and 8.5 minutes of wall time, against 36.8 minutes for the whole bench.
