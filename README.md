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

## Results

OTA3 is drawn and every bench simulates its Magic extraction. The other
blocks are schematics with estimated wire loads (ngspice 45, kit models).
Every figure below is from one `signoff run signoff/coaxtune.toml` in the
project's checkout, run on the committed design before the last clean-clone
CI run, from the bench named beside it. Corners are the specification's: tt
1.20 V 27 °C; ss_cold 1.08 V −20 °C and ss_hot 1.08 V 85 °C with wcs
passives; ff_cold 1.32 V −20 °C and ff_hot 1.32 V 85 °C with bcs passives.
The table below gives each row, its limit and its figures.

| row | limit | tt | worst of the four extreme corners | bench |
|---|---|---|---|---|
| f0 at n = 1 | 0.8 to 1.5 MHz | 1.079 MHz | 0.876 (ss_hot) to 1.335 MHz (ff_cold) | ac |
| f0(4)/f0(1) | 1.7 to 2.2 | 1.987 | 1.998 (ff_hot) | ac |
| f0(4)/f0(1), 30 fixed-seed mismatch samples at tt | 1.7 to 2.2 | 1.933 to 2.067 | | ac |
| f0(n)/(√n f0(1)), n = 2, 3, 4 | 0.85 to 1.10 | within 0.993 to 1.001 at every corner | | ac |
| gain at each state's f0, stepping n 1 → 4 | ±1 dB at tt, ±3 dB | −0.10 to +0.18 dB | +0.64 dB (ff_hot, n = 4) | steps |
| selectivity, f0 over 3·f0 | ≥ 8 dB | 10.6 dB (n = 1) to 16.3 dB | 10.1 dB (ff_hot, n = 1) | steps |
| supply ripple out, 10 mV at f0 | ≤ 5% (stretch 1%) | 0.74 to 1.66% | 1.87% (ff_cold, n = 4) | ac |
| THD at f0, 2 µA peak | ≤ −40 dB | −55.0 dB | −46.1 dB (ff_hot, n = 4) | thd |
| THD at f0, 10 fixed-seed mismatch samples at ff_hot | ≤ −40 dB | | −40.2 dB (sample 4) | thd |
| well forward bias, 2 µA peak | ≤ 400 mV | 183 mV | 185 mV (ff_hot) | thd |
| well forward bias, 10 µs supply ramp | ≤ 400 mV | 148 mV | 280 mV (ss_cold) | startup |
| settling after the 10 µs ramp | ≤ 100 µs | 29.0 µs | 31.8 µs (ss_hot) | startup |
| phase margin of each OTA loop | ≥ 50° | 60.6° | 56.0° (ff_hot, n conveyor) | stab |
| supply current, n = 4 | ≤ 250 µA at tt | 183.8 µA | | supply |
| input-referred noise at f0 (estimate from .noise) | ≤ 20 pA/√Hz (stretch) | 9.4 to 14.4 | 15.2 (ss_hot) | noise |

The project's own rows on the 200 µs supply ramp (bench startup_slow) and on
OTA3 alone follow. The hold release margin is the supply at which the
power-on hold releases less the supply at which the bias is alive.

| row | limit | tt | worst of the four extreme corners | source |
|---|---|---|---|---|
| hold release margin, 200 µs ramp | ≥ 0 mV | 309 mV | 278 mV (ff_hot) | startup_slow, clean-clone CI run |
| well forward bias, 200 µs ramp | ≤ 400 mV | 104 mV | 252 mV (ss_cold) | startup_slow, clean-clone CI run |
| settling after the 200 µs ramp | ≤ 100 µs | 3.6 µs | 10.1 µs (ss_cold) | startup_slow, clean-clone CI run |
| OTA3 gm at n = 1, extracted, alone | 18.4 to 35.4 µS | 26.30 µS | 23.28 (ss_hot) to 29.49 µS (ff_cold) | `signoff run signoff/ota3.toml` |
| OTA3 gm(4)/(4·gm(1)), extracted, alone | 0.95 to 1.05 | 1.000 | 0.999 to 1.003 | the same run |
| OTA3 area, DRC errors, LVS | | 27 811 µm², 0 errors, match (all five corners pass) | | the same run |

Still open, and listed in `signoff/pending`: the band-select RTL with its bench and OpenROAD flow, the faults of those
stages and the datasheet. `make crossings` ran once on this design, and every
locked row holds at its six crossings (the design notes give the table). In that run the slow-ramp bench stopped at ss_hot with 'timestep too small' at the release. Its steps are now 10 ns at most, and its figures above are from the clean-clone CI run of `.ci/run`, where all five corners met its four rows (ss_hot: margin 307 mV, wells 98 mV, settling 6.0 µs). The 1% supply-ripple
stretch is missed in most states (1.87% at worst, ff_cold), worse than the
schematic OTA3's 1.18% because of the drawn OTA3's wiring. THD under mismatch
meets its row with 0.2 dB to spare, short of the 3 dB that was aimed at; the
design notes record the attempts. The drawn OTA3 lowered f0(1) at tt from
1.104 to 1.079 MHz. C1 and C2 were not retuned for it.

### Model

The model (`coaxtune/model.py`, bench `model`) agrees with the transistors'
f0 within −0.23 to +0.20% in every state at the five corners (row model,
±5%), from `signoff sim` runs of that bench on the committed design with
OTA3 extracted, not from the sign-off run above. Its Monte Carlo at tt
(`make mc`, 10 000 samples) puts all of f0(1) within 0.94 to 1.27 MHz and
f0(4)/f0(1) within 1.89 to 2.10. The design notes give the figures.

![Model against transistors at tt](doc/plots/model_ac.png)

![Bandpass responses at tt](doc/plots/bandpass.png)

The plot is from `make sim` on the committed design: the schematic, OTA3 included (not its extraction), at tt, with the benches ac and steps run by hand. It gives f0(1) = 1.101 MHz, where the sign-off run with OTA3 extracted gives 1.079 MHz.

## Use

    make sim     # the whole filter at tt: f0, Q, gain at f0 and selectivity per state, doc/plots/bandpass.png
    make test    # the Python set-up, the tests, OTA3's layout and own rule checks, then signoff run on every configuration in signoff/

Both commands install the Python packages of `requirements.txt` first.
`make blocks` runs the block decks at tt (bias levels, the conveyors' Zin and
gains, OTA3's gm per state). `make gds` writes OTA3's layout to
`build/gds/ota3.gds`, `make rules` checks it with the own LU.b and wide-line
spacing script, and `make plot` draws `doc/plots/ota3_layout.png`. Outside
CI, `make headroom` prints every current source's and cascode's vds − vdsat
at the five corners, `make crossings` runs the block benches and the
whole filter's ac, thd and stab at six crossings of the specification's
ranges, and `make mc` runs the model's f0 Monte Carlo at tt (about 6
minutes on two cores) and draws `doc/plots/model_mc.png` and
`doc/plots/model_ac.png`.

The project needs ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command:
it runs the benches at every corner, runs DRC, LVS and extraction of the drawn
OTA3, and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. `.ci/run` installs what the tests use and
runs `make test`.

`make test` took 1408 s (23.5 minutes) in one clean-clone run of `.ci/run` on 8 cores, with `SIGNOFF OPEN` for coaxtune and `SIGNOFF PASS` for ota3.

## Layout of the repository

`cells/` holds one hand-written SPICE subcircuit a block, and the top level
`coaxtune.spice`. `benches/` holds the plain ngspice decks that signoff runs,
the fixture they share, and `blocks/` for the block runs. `layout/` holds
OTA3's klayout.db script, the own rule script and the plot script.
`coaxtune/` holds the measurement code (`measure.py`) and `make sim`, and
`crossings/` the crossings' configuration and table. `signoff/` holds the
locked limits (copied unchanged), the two configurations and the pending
list. `tests/` holds the tests, their cases and the planted faults. `doc/`
holds the block interfaces, the design notes, the review table
(`doc/design_review.rst`) and the plots.

## References

- S. Bisariya and N. Afzal, "BDCDTA-based Reconfigurable Frequency Selective
  Filter Structures for Medium Wave Communication and Biomedical Signal
  Processing Applications": the architecture, Sections 2 and 3.1, equations
  (1) to (5).
- Dehran et al., "Switched Capacitor Biquad Filter Using CDTA", Section 3.
