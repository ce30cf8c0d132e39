# Coaxtune

Coaxtune is a band-select current-mode bandpass filter for the medium-wave
front end of an AM and beacon receiver on IHP SG13G2 (1.2 V sg13_lv devices).
It is one bulk-driven CDTA biquad with grounded C1, C2 and R1, tuned in four
steps from 1.1 MHz by switching the unit pairs of its split-network
transconductor, so that f0 rises as √n.

```
 mixer 50k||1p                        R1 60k rppd
  ──o──► iin = p ─[p conveyor]─► X ───/\/\/\─── n ─[n conveyor]─► z ──► OTA3 (bulk in, vs vmid)
                  (input port)    │ ▲               (holds vmid)  │ │        │x+        │x−
                              C1 ═╡ └──────────────── x+ ─────────┼─┼────────┘          │
                                 vss                          C2 ═╡ └ zc ─► outmirror ─► ibp
  ibias ─► bias (cascodes, replica gate bias,                    vss      outmirror ─► ilp ◄┘
           mid-rail vmid, power-on hold)
  nsel1,0 ─► band_select ─► en[3:1], en_b[3:1] ─► OTA3: four unit pairs, one TG each

  I_BP/I_in = s C2 / (R1 C1 C2 s² + C2 s + n gmb),  w0 = sqrt(n gmb / (R1 C1 C2)),  Q = sqrt(n gmb R1 C1 / C2)
```

## 1. Results

OTA3, the conveyors (cdu) and the output mirrors (outmirror) are drawn, and
every bench simulates their Magic extractions. bias is a schematic with
estimated wire loads, and band_select is the transistor netlist of the
routed decoder (ngspice 45, kit models). The n-well junctions of the drawn
bulk-driven wells stay estimated loads at the top level, since Magic's
extraction on this kit carries none. The figures below are from the
clean-clone run of `.ci/run` named under the table (`signoff run
signoff/coaxtune.toml`, from the bench named beside each row). Corners are
the specification's. tt is 1.20 V and 27 °C. ss_cold (1.08 V, −20 °C) and
ss_hot (1.08 V, 85 °C) have wcs passives, and ff_cold (1.32 V, −20 °C) and
ff_hot (1.32 V, 85 °C) have bcs passives. The table below gives each row,
its limit and its figures.

| row | limit | tt | worst of the four extreme corners | bench |
|---|---|---|---|---|
| f0 at n = 1 | 0.8 to 1.5 MHz | 1.101 MHz | 0.889 (ss_hot) to 1.353 MHz (ff_cold) | ac |
| f0(4)/f0(1) | 1.7 to 2.2 | 1.993 | 2.004 (ff_hot) | ac |
| f0(4)/f0(1), 30 fixed-seed mismatch samples at tt | 1.7 to 2.2 | 1.938 to 2.050 | | ac |
| f0(n)/(√n f0(1)), n = 2, 3, 4 | 0.85 to 1.10 | within 0.996 to 1.003 at every corner | | ac |
| gain at each state's f0, stepping n 1 → 4 | ±1 dB at tt, ±3 dB | −0.17 to −0.10 dB | −0.49 dB (ss_hot) | steps |
| selectivity, f0 over 3·f0 | ≥ 8 dB | 10.5 dB (n = 1) to 15.9 dB | 9.96 dB (ff_hot, n = 1) | steps |
| supply ripple out, 10 mV at f0 | ≤ 5% (stretch 1%) | 1.16 to 2.17% | 2.35% (ff_cold, n = 4) | ac |
| THD at f0, 2 µA peak | ≤ −40 dB | −57.0 dB | −43.7 dB (ss_hot, n = 1) | thd |
| THD at f0, 10 fixed-seed mismatch samples at ff_hot | ≤ −40 dB | | −44.4 dB (sample 2) | thd |
| well forward bias, 2 µA peak | ≤ 400 mV | 170 mV | 172 mV (ff_cold) | thd |
| well forward bias, 10 µs supply ramp | ≤ 400 mV | 122 mV | 221 mV (ss_cold) | startup |
| settling after the 10 µs ramp | ≤ 100 µs | 28.9 µs | 31.9 µs (ss_hot) | startup |
| phase margin of each OTA loop | ≥ 50° | 58.2° | 53.6° (ff_hot, n conveyor) | stab |
| supply current, n = 4 | ≤ 250 µA at tt | 231.4 µA | | supply |
| input-referred noise at f0 (estimate from .noise) | ≤ 20 pA/√Hz (stretch) | 10.1 to 15.5 | 16.4 (ss_hot) | noise |
| model f0 against the transistors' f0, each state | ±5% | −0.15 to +0.07% | −0.28 (ff_hot) to +0.34% (ss_hot) | model (model against the extracted blocks) |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | no corner | logic (Icarus) |
| routing and antenna violations of the decoder | 0 | 0 | no corner | flow |
| setup and hold slack, 5% derate, slow and fast Liberty | ≥ 0 ns | setup 3.363 ns, hold 0.276 ns at worst | no corner | flow |

The project's own rows follow: the 200 µs supply ramp (bench
startup_slow), a brown-out to 0.55 V for 20 µs and a power cycle to 0 V for
20 µs in the start-up bench, a brown-out to 0.65 V, just under the level
detector's trip point at ss_cold (bench brownout_trip), the lowpass output,
the phase margin under mismatch, and each drawn block alone. The hold
release margin is the supply at which the power-on hold releases less the
supply at which the bias is alive.

| row | limit | tt | worst of the four extreme corners | source |
|---|---|---|---|---|
| hold release margin, 200 µs ramp | ≥ 0 mV | 265 mV | 226 mV (ff_hot) | startup_slow |
| well forward bias, 200 µs ramp | ≤ 400 mV | 105 mV | 113 mV (ff_cold) | startup_slow |
| settling after the 200 µs ramp | ≤ 100 µs | 3.7 µs | 9.3 µs (ss_cold) | startup_slow |
| well forward bias through a brown-out and after | ≤ 400 mV | 308 mV | 337 mV (ff_cold) | startup |
| settling after the brown-out's return | ≤ 100 µs | 15.5 µs | 32.9 µs (ss_hot) | startup |
| well forward bias through a power cycle and after | ≤ 400 mV | 164 mV | 267 mV (ss_cold) | startup |
| settling after the power cycle's return | ≤ 100 µs | 31.5 µs | 33.0 µs (ss_hot) | startup |
| well forward bias through a brown-out to 0.65 V and after | ≤ 400 mV | 183 mV | 224 mV (ff_cold) | brownout_trip |
| lowpass THD at f0, 2 µA peak | ≤ −40 dB | −50.0 dB | −44.9 dB (ss_hot, n = 4) | thd |
| lowpass THD, 10 fixed-seed mismatch samples at ff_hot | ≤ −40 dB | | −39.4 dB (sample 2, n = 1), missed | thd |
| phase margin, 5 fixed-seed mismatch samples at ff_hot | ≥ 50° | | 52.6° | stab |
| OTA3 gm at n = 1, extracted, alone | 21.7 to 35.4 µS | 30.89 µS | 26.97 (ss_hot) to 34.51 µS (ff_cold) | `signoff run signoff/ota3.toml` |
| OTA3 gm(4)/(4·gm(1)), extracted, alone | 0.95 to 1.05 | 1.000 | 0.9995 (ss_hot) to 1.0023 (ff_hot) | the same run |
| cdu current gains at 1 MHz, extracted, alone | 0.98 to 1.02 | 1.0002 (p), 1.0000 (n) | 0.9996 (ss_cold, n) to 1.0003 (ff_hot, p) | `signoff run signoff/cdu.toml` |
| outmirror ibp/zc and ilp/(4·xm) at 1 MHz, extracted, alone | 0.98 to 1.02 | 1.0024 (ibp), 1.0002 (ilp) | 0.9906 (ss_hot, ilp) to 1.0089 (ff_cold, ilp) | `signoff run signoff/outmirror.toml` |

The drawn blocks' areas, DRC and LVS come from the same run, and the next
table gives them with their layout plots.

| block | area | DRC errors | LVS | layout |
|---|---|---|---|---|
| ota3 | 11 957 µm² (124.1 × 96.4 µm), goal ≤ 12 000 µm² | 0 | match | [doc/plots/ota3_layout.png](doc/plots/ota3_layout.png) |
| cdu | 13 030 µm² (138.7 × 94.0 µm) | 0 | match | [doc/plots/cdu_layout.png](doc/plots/cdu_layout.png) |
| outmirror | 833 µm² (40.4 × 20.6 µm) | 0 | match | [doc/plots/outmirror_layout.png](doc/plots/outmirror_layout.png) |

The figures are from the clean-clone run of `.ci/run` on commit f848489 (26
December 2026). It gave SIGNOFF OPEN for coaxtune, and SIGNOFF PASS for cdu,
ota3 and outmirror. Only coaxtune:spec:thd_lp_mc failed, and it stands in
`signoff/pending`. OTA3's unit phase comes from `signoff sim
signoff/ota3.toml alone` on commit b61efad, which gives that bench a
starting guess for its operating points (design notes, section 13). All four
planted faults were caught: the n conveyor's compensation at a third, in the
cell and its drawing, by pm (24.0° at ff_cold), the bias reference at twice
its width by f0_n1 (0.723 MHz at ss_hot), the decoder's exclusive or by
logic_bench (10 failures), and the joined wells by OTA3's LVS.

Four items stand in `signoff/pending`, each with its figure and attempts.
The lowpass THD row under mismatch is missed (−39.4 and −39.6 dB against
−40 dB in two of ten samples at ff_hot). The stage's budget of 3 dB inside the THD
rows holds nominally (−43.7 dB at worst) and in this run's ten fixed-seed
samples at ff_hot (−44.4 dB at worst), but not across draws. With the draws
of commit 24846d6, before the bias cell gained devices, the bandpass row was
met by only 0.7 dB in the ten samples at ff_hot, and at tt, n = 4 a sample
whose lowpass output clips misses it (datasheet, section 8.4). The design
notes' section 11.6 traces both to DC offsets that OTA3's single-slice
copies and quarter-scale pMOS mirror put on xp and xm. OTA3's unit phase at
2.2 MHz spreads 0.267° at ff_hot against a 0.2° target, and the 1%
supply-ripple stretch is missed (2.35% at worst). The input range beyond the specified 2 µA peak is in the
datasheet's section 4.2, from `make overdrive` on commit 24846d6. The
datasheet, doc/datasheet.md, gives every figure at every corner, and
doc/design_review.rst the review's findings with the runs that cover them.

The model's Monte Carlo (`make mc`) and `make crossings` were last run on
the circuit of cf35245, with OTA3 alone drawn, and not again on the drawn
signal path. Only the start-up bench at the seventh crossing, where a power
cycle was worst, ran on the circuit of f848489 with the three blocks
extracted and met row wells_cycle_x (250.0 mV).

![Bandpass responses at tt](doc/plots/bandpass.png)

The plot is from `make sim`, run on commit 24846d6: the schematic of
every block (not the extractions) at tt, with the benches ac and steps run
by hand. It gives f0(1) = 1.173 MHz, where the sign-off run with the three
blocks extracted gives 1.101 MHz, since C1 and C2 are sized for the
extracted wiring.

## 2. Use

    make sim     # the whole filter at tt: f0, Q, gain, selectivity and THD per state, and the plots in doc/plots
    make test    # the Python set-up, the tests, the three layouts and own rule checks, the decoder's flow, then signoff run on every configuration in signoff/

Both commands install the Python packages of `requirements.txt` first.
`make blocks` runs the block decks at tt (bias levels, the conveyors' Zin and
gains, OTA3's gm per state). `make gds` writes the layouts of OTA3, cdu and
outmirror to `build/gds/`, `make rules` checks them with the own LU.b and
wide-line spacing script, and `make plot` draws their PNGs in `doc/plots/`. `make
flow` runs the kit's stock OpenROAD flow on the band-select RTL and writes
the transistor netlist of the routed decoder under `build/flow`. Outside
CI, `make headroom` prints every current source's and cascode's vds − vdsat
at the five corners, `make crossings` runs the block benches and the
whole filter's ac, thd and stab at six crossings of the specification's
ranges and the start-up bench at a seventh, and `make mc` runs the model's
f0 Monte Carlo at tt (about 6 minutes on two cores) and draws `doc/plots/model_mc.png` and
`doc/plots/model_ac.png`. `make overdrive` runs the thd deck at 4 and
10 µA peak and the recovery from a burst at 2, 4 and 10 µA, at ff_hot and
ss_hot.

The project needs ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command:
it runs the benches at every corner, runs DRC, LVS and extraction of the
three drawn blocks, and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. `.ci/run` installs what the tests use and
runs `make test`.

`make test` took 2992 s (49.9 minutes) in that clean-clone run of
`.ci/run` on 8 cores, over the 30 minutes that CI aims at. Its machine ran
slower than that of the run of 24846d6, where `make test` took 1259 s: the
benches whose decks did not change took 2.0 to 2.6 times their CPU time
there. The power cycle lengthens the start-up bench's n = 4 run from 262 to
404 µs, and its CPU time rose 2.9 times. Scaled by the other benches'
ratio, that is about 390 s more CPU than in the run of 24846d6, or about
22 minutes of `make test` on that machine, an estimate that was not run.
The design notes' sections 11.7 and 12 give each bench's CPU time.

## 3. Layout of the repository

`cells/` holds one hand-written SPICE subcircuit a block, and the top level
`coaxtune.spice`. `benches/` holds the plain ngspice decks that signoff runs,
the fixture they share, and `blocks/` for the block runs. `layout/` holds
the klayout.db scripts of OTA3, cdu and outmirror, the module they share
(`kit.py`), the own rule script and the plot script.
`coaxtune/` holds the measurement code (`measure.py`), the model
(`model.py`), `make sim` and the ngspice runner they share (`spice.py`),
and `crossings/` the crossings' configuration
and table. `rtl/` holds the band-select decoder, `tb/` its Icarus bench, and
`flow/` the flow script, its constraints and the netlist writer. `signoff/` holds the
locked limits (copied unchanged), the four configurations and the pending
list. `tests/` holds the tests, their cases and the planted faults. `doc/`
holds the datasheet, the block interfaces, the design notes, the review
table (`doc/design_review.rst`), the datasheet table's generator and the
plots. DEVELOPERS.md gives the house style.

## 4. References

- S. Bisariya and N. Afzal, "BDCDTA-based Reconfigurable Frequency Selective
  Filter Structures for Medium Wave Communication and Biomedical Signal
  Processing Applications": the architecture, Sections 2 and 3.1, equations
  (1) to (5).
- Dehran et al., "Switched Capacitor Biquad Filter Using CDTA", Section 3.
