# Coaxtune review table

Each finding of the design review of the plan (R1 to R9), the test or run
that shows it handled in the first transistor-level circuit, and its result.
All results are from the schematic (ngspice 45, kit models, estimated wire
loads), from one `signoff run signoff/coaxtune.toml` (the `make test` of a clean
clone) for the benches named, or from the block runs of `make blocks` at tt.

| | finding | test or run | result |
|---|---|---|---|
| R1 | The mixer's 50 kΩ ∥ 1 pF loads X | The p conveyor is the input port; `ac` and `steps` drive iin from the Norton source and divide by its current; block run `cdu_zin` prints \|Zin(p)\| | `steps` gain_db at tt: −0.29 to −0.43 dB over n = 1..4 (main_typ ±1 dB); \|Zin(p)\| 448 / 544 / 671 Ω at 1 / 2 / 3 MHz (tt, ≤ 1 kΩ), 538 to 882 Ω at 3 MHz over the four extreme corners (the same block deck run by hand at those corners); the mixer loses 1.3% into Zin(p) |
| R2 | Supply ripple through vmid reaches the output with gain Q | `ac` psr_pct for each state at every corner; vmid from a divider with two RC sections | psr_pct at tt 0.54 to 1.13% (n = 1..4), at most 1.18% over the four extreme corners (row 5%); the 1% stretch is missed at n = 4. The model's injection path is not built yet (stage three) |
| R3 | Loop excess phase times Q lifts the gain at n = 4 | `ac` and `steps` gain at f0 per state; OTA3's phase at f0 in block run `ota3_gm`; conveyors' lag in `cdu_zin` | `steps` gain at n = 4: −0.43 dB at tt, −0.22 dB at ff_cold (main ±3 dB, main_typ ±1 dB). OTA3 phase at f0 −0.01° to −0.03° at tt (a 41 fF lead cap in each unit cancels its 1.3 ns delay); n conveyor 0.53° and p conveyor 0.63° of lag at 2.2 MHz at tt; no series Rz was needed |
| R4 | Bulk gm per current cannot buy 60 µS a unit | `supply` idd_ua at tt, n = 4; block run `ota3_gm` prints gm per state and gm/Id | idd 179.6 µA at tt, n = 4 (row 250 µA); gm 26.3 / 52.6 / 78.9 / 105.2 µS, gm/Id 4.26 V⁻¹, gm(4)/(4 gm(1)) 1.000 |
| R5 | The conveyors' current cannot buy a low \|Zin\| at 3·f0max | block run `cdu_zin` at tt (and the same deck run by hand at the four extreme corners) | cdu 44.2 µA; \|Zin(n)\| 1114 / 1445 / 1704 Ω at 3 / 6 / 9 MHz at tt, at most 2608 Ω to 9 MHz at ff_hot (5% of R1 is 3 kΩ); current gains 0.994 (p), 1.000 (n), 1.001 (zc) at 1.1 MHz |
| R6 | Start-up forward-biases the wells | `startup` well_fwd_mv through the 10 µs ramp at every corner, probing every bulk-driven device (listed in benches/wells.py) | tt 110 mV, ss_cold 279 mV, ff_cold 196 mV (row 400 mV); settle 26 µs at tt, 27.1 µs worst (ss_hot). Two fixes were needed (design notes): vgb held low during hold, and a 4 pF vgb cap so vgb rises after the bias lines |
| R7 | The stab bench cannot pass if it counts the resonator | `stab` breaks the local loops only (p conveyor, n conveyor, bias replica) at n = 1 and n = 4 and prints one pm_deg each | tt: p conveyor 66.5°, n conveyor 61.2°, replica 90°; worst over the four extreme corners 56.4° (n conveyor, ff_hot); OTA3 and the output mirror close no loop |
| R8 | The model leaves out what loads X and z | `model` f0_err_pct | not built yet (stage three; pending). The block runs print what the model needs: OTA3's gm per state with its phase and output admittance, the conveyors' Zin and gains |
| R9 | Two budget figures were off | `ac` f0_n1_mhz at ss_hot and ff_cold; `noise` in_pa_rthz | f0(1) 0.897 MHz at ss_hot, 1.367 MHz at ff_cold (row 0.8 to 1.5); noise 9.6 to 14.6 pA/√Hz at tt, at most 15.4 at ss_hot (stretch 20) |
