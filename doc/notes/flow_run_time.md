# CPU time of the logic's flow

One run of flow/run.py on the logic takes 890 to 980 CPU-seconds at one thread with the committed settings (runs
U, final, final2 and final3 below, all with the same figures). That is about the 15 CPU-minutes (900 s) we aim at,
and only run U stayed under it. Detailed routing takes about 650 of those seconds.

## Where the time goes

With the earlier logic (969 registers, each with an asynchronous reset and a tie cell, 7965 instances) a run took
60 to 82 CPU-minutes. The lean logic has 583 registers, 85 of them with an asynchronous reset. With the flow
settings unchanged (run A) it took 1696 CPU-seconds, 1243 of them in detailed routing and 194 in global routing.

The detailed router makes three passes that reroute every net before it repairs only what is left. Each of the
first two passes took 6 to 7 CPU-minutes in run A, and the first left 1102 violations, mostly end-of-line
keep-outs on M2 beside cell pins. Pin access, computed once before global routing and once in the router, took
another 253 CPU-seconds. Everything else (synthesis, placement, clock tree, filling, extraction and the two timing
runs) costs about 4 CPU-minutes.

## Settings tried

Every run below used one thread, the lean RTL and the unchanged SDC. The figures are from the routed layout with
its extracted parasitics, timed by slack.tcl one corner at a time with the 5 % derate, and each run is named by its
folder build/flow_<run>. Runs A to O shared the machine with two other flows and unrelated jobs, the later runs
with one or two other flows only. Placement and clock tree synthesis took 30 % more CPU in the first group, so
CPU seconds compare well within a group and less well across groups.

| Run | Change | CPU s | Routing s | Instances | Violations | Setup slow | Hold slow | Setup fast | Hold fast |
|---|---|---|---|---|---|---|---|---|---|
| A | settings of the earlier logic | 1696 | 1243 | 5267 | 0 | 0.115 | 0.042 | 0.131 | 0.027 |
| B | A with DFFHQNx1, no adder map, no metrics or drop analysis | stopped | | | | | | | |
| C | B with one site of padding | 1305 | 1046 | 5731 | 0 | 0.095 | 0.040 | 0.119 | 0.023 |
| D | C with placement density 0.35 | stopped | | | | | | | |
| E | C with routing up to M5 only | 1321 | 1059 | 5723 | 0 | 0.094 | 0.032 | 0.118 | 0.019 |
| F | C with utilisation 55 % and density 0.7 | stopped | | | | | | | |
| G | C with utilisation 45 % and density 0.6 | stopped | | | | | | | |
| H | C with M5 and M6 stripes every 10.8 µm | stopped | | | | | | | |
| K | C with utilisation 25 % and density 0.4 | stopped | | | | | | | |
| L | C with a grid without M2 rails | 1227 | 961 | 5731 | 0 | 0.095 | 0.038 | 0.119 | 0.023 |
| M | C with two sites of padding | 1254 | 1000 | 5732 | 0 | 0.097 | 0.037 | 0.121 | 0.020 |
| N | C with 50 % of M2 kept from global routing | 1142 | 876 | 5731 | 0 | 0.095 | 0.039 | 0.119 | 0.023 |
| O | C with a hold margin of 5 ps | 1176 | 925 | 5691 | 0 | 0.095 | 0.024 | 0.119 | 0.007 |
| P | N with 70 % of M2 kept | 1031 | 819 | 5731 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |
| Q | N with the grid of L | 966 | 751 | 5732 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |
| R | N with 40 % of M3 kept | 1090 | 866 | 5731 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |
| S | Q with 70 % of M2 kept | 910 | 654 | 5731 | 0 | 0.095 | 0.039 | 0.119 | 0.023 |
| T | S without timing-driven placement | stopped | | | | | | | |
| U | S with 40 % of M3 kept | 891 | 634 | 5731 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |
| X | U with 80 % of M2 and 50 % of M3 kept | 969 | 696 | 5730 | 0 | 0.095 | 0.035 | 0.119 | 0.022 |
| final | U from the committed files | 976 | 706 | 5731 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |
| final2 | a second run of final | 925 | 683 | 5731 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |
| final3 | a third run of final | 907 | 658 | 5731 | 0 | 0.095 | 0.036 | 0.119 | 0.023 |

Slacks are in ns. Registers were 583 and unclocked registers 0 in every completed run. X ran beside final and
gained nothing over it. The stopped runs were ended once their first routing passes showed no gain:

- B: the first pass took 400 s and left 1170 violations, and pin access took 121 s and 116 s.
- D, F, G and K: the first pass took 359 s, 441 s, 381 s and 401 s, against 360 s in run C.
- H: the first two passes took 374 s and 480 s, against 360 s and 425 s in run C.
- T: 2 violations stayed through several repair passes after 11 CPU-minutes of routing.

## What helped

- One free site either side of each cell cut pin access from 121 s to 20 s before global routing and from 116 s to
  27 s in the router (B against C). A second site added nothing.
- Keeping 70 % of M2 and 40 % of M3 from the global router (flow/fastroute.tcl) moves nets off the pin rows. With
  70 % of M2 kept the first pass leaves 947 violations instead of 1076, and every pass gets shorter (C against P).
  M3 adds a little on top (S against U).
- The grid without M2 rails (flow/pdn.tcl) gives the router every M2 track, and saved 8 % of routing (C against L).
  The M1 rails reach the M5 stripes through via stacks every 5.4 µm. The grid's worst static drop at the slow
  corner, from analyze_power_grid with default activity on the routed layout of run final, is 2.7 mV on VDD and 3.3
  mV on VSS, against 1.1 mV and 1.3 mV with the kit's grid in run C.
- The flow's own metrics and its drop analysis of the grid are skipped, since the figures come from slack.tcl. This
  saved about 25 s in the final report (A against C).
- DFFHQNx1 in place of DFFHQx4 and gates in place of the kit's adder map (which places HAxp5 cells) made the flops
  a fifth smaller. It added about 460 instances and did not shorten routing by itself.

Utilisation and density changed the routing time by less than the spread between runs, in either direction, and so
did fewer routing layers and sparser stripes. A hold margin of 5 ps saved 48 hold buffers but left 7 ps of hold
slack at the fast corner, so the margin stays at 20 ps.

## In the sign-off run

The flow bench and its layout fault run the flow twice, about 31 CPU-minutes together at one thread each. A run on
a busy machine can pass 15 CPU-minutes with these settings.

## Threads

The flow bench and its layout fault each ran the flow on one thread, in series with the rest of their sign-off
phase, so they set the run's wall time: the specification's configuration took 38.4 minutes on 8 cores in a run of
dd5c0d8 beside the stress configuration. A run of `make flow` on dd5c0d8 with four threads (NUM_CORES=4) gave the
same figures to the last digit as the sign-off run's flow bench on one thread (0 route violations, setup and hold
slack +0.0957 / +0.0381 ns slow and +0.1197 / +0.0202 ns fast, 600 registers, 6,568 instances), in 6.1 minutes of
wall time and 896 CPU-seconds (821 user, 76 system), against 849 CPU-seconds and about a quarter of an hour on one
thread. The flow now runs on four threads.
