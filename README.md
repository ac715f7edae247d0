# falrake

falrake is a 16 Gb/s NRZ receiver slice for the host link of an accelerator, designed on ASAP7 FinFETs at 0.7 V.
It is a pre-layout design on predictive models. The pad signal is terminated, equalised by a one-stage CTLE and
sampled at half rate by four StrongARM data slicers. Each phase has a slicer at +h1 and one at -h1, and the previous
bit, taken from the other phase, selects between them, so tap 1 of the DFE is loop-unrolled. An error slicer on the
even phase serves adaptation. The decisions are deserialised 2:8 in transistors, to eight lanes at 2 Gb/s and a 1 GHz
clock, and the logic will finish the deserialiser to a 32-bit word at 500 MHz.

```
 rxp/rxn ─ term ─ ctle ─┬─ slicer e+h1 ─┐
          (vcm)   │     ├─ slicer e-h1 ─┴ dfe_mux e ─┐
         cal_short      ├─ slicer o+h1 ─┐   ▲ ▼      ├─ demux2 @4G ─ demux2 @2G ─ d[7:0], e[3:0], ck1g
                        ├─ slicer o-h1 ─┴ dfe_mux o ─┘
                        └─ slicer err ── dfe_mux (forced) ─ demux2 @4G ─ demux2 @2G
 each slicer has its own 9-bit thr_dac
 ckp/ckn 8 GHz ─ ckbuf ─ slicers, muxes;  div2 ─ div2 ─ div2 ─ ck4g, ck2g, ck1g
```

## Results

All figures below come from one `signoff run signoff/falrake.toml` on this tree (the lane and blocks benches,
schematic netlists of every cell, transistors from the pads to the deserialiser outputs). Each lane run simulates
213 bits of PRBS7 and compares 127 of them; a run this short proves no low error rate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 | 0 errors, 127 bits |
| inner eye at the selected data slicer (mVppd) | 439 | 404 | 418 | at least 40 at ss |
| voltage margin at the selected slicer (mV) | 216 | 199 | 208 | none (stretch) |
| supply tone on the die over the compared bits (mVpp) | 24.4 | 24.2 | 24.4 | at least 20 |
| energy per bit (pJ/bit) | 0.074 | 0.063 | 0.088 | at most 0.6 at tt |
| CTLE boost at 8 GHz over DC, slicer and wire loads (dB) | 10.2 | 8.6 | 10.9 | at least 6 at ss |
| threshold DAC step at the slicer input (mV) | 3.80 | 2.96 | 4.15 | 2 (open) |
| pulse response at the slicer input, h0 / h1 (mV) | 295 / 31 | 290 / 68 | 259 / 4 | |
| kickback on the CTLE output, five slicers clocked (mV) | 3.3 | 3.2 | 2.8 | 3 (budget) |
| pad offset over the compared bits (mV) | 0.16 | 0.14 | 0.18 | 1 (review) |
| error lanes against the even data lanes, forced run (mismatches) | 0 | 0 | 0 | 0 (review) |
| sampling instant after the main cursor's peak (ps) | 3.4 | 1.6 | 3.3 | 2 (review, open) |

With every wire load doubled, the eye at ss is 415 mVppd and the CTLE boost at ss 8.5 dB, with no bit error at ss
and ff. The run at tt with doubled wire loads lost its operating point (doc/notes/lane_operating_point.md).

The model, the logic, the mismatch bench and the flow are not built yet. Their rows, and every open figure above,
stand in signoff/pending with the reason. doc/eye_ss.png shows the sampled CTLE output at ss from the same run,
drawn by bench/plot_eye.py; doc/channel_loss.png shows the channel, drawn by model/channel.py.

## Using it

Two commands do all the set-up and the work on a fresh machine of this kind (ASAP7 kit under PDK_ROOT, ngspice 45,
xschem and the sign-off tool installed):

| command | what it does |
|---|---|
| `make lane` | netlists the schematics, writes the channel, and runs the lane bench at tt: block runs, then the transistor lane with PRBS7, the channel and the supply tone; prints every figure |
| `make test` | builds everything, runs the unit tests, then `signoff run signoff/falrake.toml` over every corner, and prints signoff/pending |

`.ci/run` installs the Python packages (scikit-rf, NumPy, SciPy, matplotlib, pytest) and runs `make test`.

The project needs `signoff`, the sign-off tool installed on these machines. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which CI prints after each run.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics, one block a file, and the FinFET symbols |
| netlist/ | hand-written SPICE above the leaf cells: front end, half slice, deserialiser, lane |
| bench/ | ngspice decks, the corner script bench/corner.py and its measurements |
| model/ | the channel model and the PRBS source; the statistical lane model will join it |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | unit tests; tests/cases/ holds inputs the project writes, tests/fixtures/ files taken from elsewhere |
