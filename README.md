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

OTA3 is drawn, and every bench simulates its Magic extraction. The other
blocks are schematics with estimated wire loads (ngspice 45, kit models), and
band_select is the transistor netlist of the routed decoder. The figures below
are from the clean-clone run of `.ci/run` named under the table
(`signoff run signoff/coaxtune.toml`, from the bench named beside each row).
Corners are the specification's. tt is 1.20 V and 27 °C. ss_cold (1.08 V,
−20 °C) and ss_hot (1.08 V, 85 °C) have wcs passives, and ff_cold (1.32 V,
−20 °C) and ff_hot (1.32 V, 85 °C) have bcs passives. The table below gives
each row, its limit and its figures.

| row | limit | tt | worst of the four extreme corners | bench |
|---|---|---|---|---|
| f0 at n = 1 | 0.8 to 1.5 MHz | 1.101 MHz | 0.885 (ss_hot) to 1.361 MHz (ff_cold) | ac |
| f0(4)/f0(1) | 1.7 to 2.2 | 1.988 | 1.998 (ff_hot) | ac |
| f0(4)/f0(1), 30 fixed-seed mismatch samples at tt | 1.7 to 2.2 | worst 2.052 | | ac |
| f0(n)/(√n f0(1)), n = 2, 3, 4 | 0.85 to 1.10 | within 0.994 to 1.001 at every corner | | ac |
| gain at each state's f0, stepping n 1 → 4 | ±1 dB at tt, ±3 dB | −0.22 to −0.13 dB | −0.54 dB (ss_hot) | steps |
| selectivity, f0 over 3·f0 | ≥ 8 dB | 10.6 dB (n = 1) to 16.1 dB | 10.1 dB (ff_hot, n = 1) | steps |
| supply ripple out, 10 mV at f0 | ≤ 5% (stretch 1%) | 0.87 to 1.89% | 2.06% (ff_cold, n = 4) | ac |
| THD at f0, 2 µA peak | ≤ −40 dB | −59.4 dB | −45.5 dB (ss_cold, n = 1) | thd |
| THD at f0, 10 fixed-seed mismatch samples at ff_hot | ≤ −40 dB | | −44.4 dB (sample 6) | thd |
| well forward bias, 2 µA peak | ≤ 400 mV | 171 mV | 173 mV (ff_hot) | thd |
| well forward bias, 10 µs supply ramp | ≤ 400 mV | 149 mV | 251 mV (ss_cold) | startup |
| settling after the 10 µs ramp | ≤ 100 µs | 29.2 µs | 31.8 µs (ss_hot) | startup |
| phase margin of each OTA loop | ≥ 50° | 58.5° | 53.8° (ff_hot, n conveyor) | stab |
| supply current, n = 4 | ≤ 250 µA at tt | 226.4 µA | | supply |
| input-referred noise at f0 (estimate from .noise) | ≤ 20 pA/√Hz (stretch) | 10.2 to 15.5 | 16.4 (ss_hot) | noise |
| model f0 against the transistors' f0, each state | ±5% | −0.14 to +0.01% | −0.21 (ff_hot) to +0.24% (ss_hot) | model (model against schematic and extracted OTA3) |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | no corner | logic (Icarus) |
| routing and antenna violations of the decoder | 0 | 0 | no corner | flow |
| setup and hold slack, 5% derate, slow and fast Liberty | ≥ 0 ns | setup 3.363 ns, hold 0.276 ns at worst | no corner | flow |

The project's own rows follow: the 200 µs supply ramp (bench
startup_slow), a brown-out to 0.55 V for 20 µs in the start-up bench, the
lowpass output, the phase margin under mismatch, and OTA3 alone. The hold
release margin is the supply at which the power-on hold releases less the
supply at which the bias is alive.

| row | limit | tt | worst of the four extreme corners | source |
|---|---|---|---|---|
| hold release margin, 200 µs ramp | ≥ 0 mV | 265 mV | 230 mV (ff_hot) | startup_slow |
| well forward bias, 200 µs ramp | ≤ 400 mV | 105 mV | 123 mV (ss_cold) | startup_slow |
| settling after the 200 µs ramp | ≤ 100 µs | 3.5 µs | 9.2 µs (ss_cold) | startup_slow |
| well forward bias through a brown-out and after | ≤ 400 mV | 313 mV | 347 mV (ff_cold) | startup |
| settling after the brown-out's return | ≤ 100 µs | 15.1 µs | 32.8 µs (ss_hot) | startup |
| lowpass THD at f0, 2 µA peak | ≤ −40 dB | −49.3 dB | −45.0 dB (ff_hot, n = 1) | thd |
| lowpass THD, 10 fixed-seed mismatch samples at ff_hot | ≤ −40 dB | | −40.3 dB (sample 8) | thd |
| phase margin, 5 fixed-seed mismatch samples at ff_hot | ≥ 50° | | 53.2° | stab |
| OTA3 gm at n = 1, extracted, alone | 21.7 to 35.4 µS | 30.90 µS | 26.96 (ss_hot) to 34.51 µS (ff_cold) | `signoff run signoff/ota3.toml` |
| OTA3 gm(4)/(4·gm(1)), extracted, alone | 0.95 to 1.05 | 1.000 | 0.999 to 1.003 | the same run |
| OTA3 area, DRC errors, LVS | | 27 811 µm², 0 errors, match | | the same run |

The figures are from the clean-clone run of `.ci/run` on commit d065bec (25
December 2026). It gave SIGNOFF PASS for coaxtune and for ota3. The 1%
supply-ripple stretch, which gates nothing, is printed as missed and stands
in `signoff/pending`. All four planted faults were caught: the n conveyor's
compensation at a third by pm (24.2° at ff_cold), the bias reference at
twice its width by f0_n1 (0.719 MHz at ss_hot), the decoder's exclusive or
by logic_bench (10 failures), and the joined wells by OTA3's LVS.

THD under mismatch meets its row with 4.4 dB to spare, and the lowpass's
with 0.3 dB. Another seed, outside CI (`signoff sim ... thd --corner
ff_hot --seed 7` on commit d55ae6e, schematic with OTA3 extracted), gives
−38.6 and −37.8 dB (design notes, section 9.2). The 1% supply-ripple stretch is missed in most states
(2.06% at worst, ff_cold), after four recorded attempts (design notes,
section 6.7). The input range beyond the specified 2 µA peak is in the
datasheet's section 4.2. The datasheet, doc/datasheet.md, gives every
figure at every corner, and doc/design_review.rst the review's findings
with the runs that cover them.

The model's Monte Carlo at tt (`make mc` on commit cf35245, 10 000 samples
of the model, its spreads from block runs with OTA3 extracted) put f0(1)
at 1.102 ± 0.044 MHz and f0(4)/f0(1) at 1.985 ± 0.022, all inside their
rows. It was not run again on the circuit of d065bec, whose changes leave
OTA3 as it was. `make crossings` last ran on cf35245's circuit too.

![Bandpass responses at tt](doc/plots/bandpass.png)

The plot is from `make sim`, run on commit d065bec: the schematic, OTA3
included (not its extraction), at tt, with the benches ac and steps run by
hand. It gives f0(1) = 1.122 MHz, where the sign-off run with OTA3 extracted
gives 1.101 MHz.

## 2. Use

    make sim     # the whole filter at tt: f0, Q, gain, selectivity and THD per state, and the plots in doc/plots
    make test    # the Python set-up, the tests, OTA3's layout and own rule checks, the decoder's flow, then signoff run on every configuration in signoff/

Both commands install the Python packages of `requirements.txt` first.
`make blocks` runs the block decks at tt (bias levels, the conveyors' Zin and
gains, OTA3's gm per state). `make gds` writes OTA3's layout to
`build/gds/ota3.gds`, `make rules` checks it with the own LU.b and wide-line
spacing script, and `make plot` draws `doc/plots/ota3_layout.png`. `make
flow` runs the kit's stock OpenROAD flow on the band-select RTL and writes
the transistor netlist of the routed decoder under `build/flow`. Outside
CI, `make headroom` prints every current source's and cascode's vds − vdsat
at the five corners, `make crossings` runs the block benches and the
whole filter's ac, thd and stab at six crossings of the specification's
ranges, and `make mc` runs the model's f0 Monte Carlo at tt (about 6
minutes on two cores) and draws `doc/plots/model_mc.png` and
`doc/plots/model_ac.png`. `make overdrive` runs the thd deck at 4 and
10 µA peak and the recovery from a burst at 2, 4 and 10 µA, at ff_hot and
ss_hot.

The project needs ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command:
it runs the benches at every corner, runs DRC, LVS and extraction of the drawn
OTA3, and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. `.ci/run` installs what the tests use and
runs `make test`.

`make test` took 920 s (15.3 minutes) in that clean-clone run of `.ci/run`
on 8 cores, against 1725 s in the run of cf35245, inside the 20 minutes
aimed at before the signal path is drawn. The design notes' section 10
gives each bench's CPU time. A second clean-clone run, on commit 965fda7
(comments and documents changed only), gave every figure the same and took
902 s.

## 3. Layout of the repository

`cells/` holds one hand-written SPICE subcircuit a block, and the top level
`coaxtune.spice`. `benches/` holds the plain ngspice decks that signoff runs,
the fixture they share, and `blocks/` for the block runs. `layout/` holds
OTA3's klayout.db script, the own rule script and the plot script.
`coaxtune/` holds the measurement code (`measure.py`), the model
(`model.py`), `make sim` and the ngspice runner they share (`spice.py`),
and `crossings/` the crossings' configuration
and table. `rtl/` holds the band-select decoder, `tb/` its Icarus bench, and
`flow/` the flow script, its constraints and the netlist writer. `signoff/` holds the
locked limits (copied unchanged), the two configurations and the pending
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
