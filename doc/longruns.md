# Runs outside CI: second cutoff, trim steps, clock path and the damping fault

## Design

CI may use 160 core-minutes. Once the drawn OTA and transmission gate were extracted into every whole-filter bench, one simulated ms cost about 45% more (doc/notes/extracted-ota-solver.md), and the sign-off no longer fitted. Three project benches, and later the damping fault with the model bench at tt, moved out of it into longruns/longruns.toml, which `make longruns` runs with `signoff run longruns/longruns.toml -j $(JOBS)`. It is kept outside signoff/, so CI does not run it. It has the filter configuration's kind, cells, extracted array, OTA and transmission gate, SPICE options and the specification's three corners.

| Bench | Rows | Corners | Simulated per run |
|---|---|---|---|
| response_div2 | div2_gain_500, div2_atten_1k25, div2_atten_1k75, div2_atten_2k25 | tt, ff_hot | 28.5 ms |
| trim_steps | trim_steps | tt | 23 ms in one session |
| clockpath | clock_path_p1, clock_path_p2, clock_path_pulses | tt, ss_cold, ff_hot | 3.75 ms |
| model, with the planted fault damping_phase | model_agreement_tt | tt | 5 ms after the fixture decks |

The rows, bars and testbenches are the ones that the sign-off ran before. The model bench at tt, its row model_agreement_tt and the damping fault joined the configuration on commit 74b6858, after the run below, and `make longruns` has not run them. In a single run of the model bench at tt with the fault applied, the fixture deck found no operating point in phase 2, so the fault is not caught yet and stands in signoff/pending. The clock-path testbench has no OTA, so its cost did not change, but it left CI with the other two to make room. doc/design_review.rst names these runs where a finding is covered by them.

## Run

The results below come from `make longruns JOBS=2` on commit 913d54c, run on 2026-12-25 from 14:54 to 15:30 UTC beside `make crossings JOBS=4` and `make drift JOBS=2`, so eight runs shared the 8 cores. The verdict was SIGNOFF PASS, with 8 of 8 items met. Each run's span, from the first to the last file in its folder:

| Testbench | Span of one run | All runs |
|---|---|---|
| trim_steps | 1,307 s | 21.8 min |
| response_div2 | 804 s (tt), 795 s (ff_hot) | 26.7 min |
| clockpath | 243 s (tt), 269 s (ss_cold), 231 s (ff_hot) | 12.4 min |

signoff marks every row "met on the schematic", because the clock generator, level shifter, bias and trim cell are still schematics.

## Results

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| div2_gain_500, against the ideal response of the counts at fs = 5 kHz | within 0.5 dB | 0.0123 dB | | 0.0100 dB |
| div2_atten_1k25, against 50 Hz | at least 25 dB | 31.913 dB | | 31.964 dB |
| div2_atten_1k75 | at least 25 dB | 37.932 dB | | 37.906 dB |
| div2_atten_2k25 | at least 25 dB | 33.868 dB | | 33.868 dB |
| trim_steps, each bit alone and codes +15 and -15 | within 2 mV | -0.047 to 0.020 mV | | |
| clock_path_p1, shortest phase 1 | at least 45 us | 49.672 us | 49.684 us | 49.677 us |
| clock_path_p2, shortest phase 2 | at least 45 us | 49.663 us | 49.655 us | 49.675 us |
| clock_path_pulses, against the RTL's count | 24 | 24 | 24 | 24 |

The trim's shifts were 1.641, 3.271, 6.542 and 13.079 mV for the magnitude bits alone, and 24.517 and -24.544 mV for codes +15 and -15.
