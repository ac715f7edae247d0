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

RESULTS_TABLE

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
