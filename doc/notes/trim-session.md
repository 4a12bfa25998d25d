# Trim benches in one transient

## Design

Both trim benches run one ngspice session for each mismatch sample, and one transient in that session. The trim bits are PWL sources that hold code 0 through the supply ramp and change code at the start of each window. The first window settles 4 ms and each later one 2 ms, and each window ends with 1 ms of samples. The offset of a window is the mean of out - agnd at 10 instants, 1 us before each rising clock edge, late in phase 2.

| Window | Bits change | Samples | Ends |
|---|---|---|---|
| 0 | (code 0 from power-up) | 4.049 to 4.949 ms | 5 ms |
| k = 1, 2, ... | 5.025 ms + (k - 1) 3 ms | 2.024 to 2.924 ms after the change | 5 ms + k 3 ms |

The bits change 25 us into the window, in the middle of phase 2 and away from every clock edge, with 20 ns edges. The input follows the supply ramp through the `base` source of the whole-filter testbench, as in the other whole-filter benches. The maximum step is 5 us.

- trim_steps runs codes 0, +1, +2, +4, +8, +15 and -15 in that order, 23 ms in all.
- trim pauses the transient with `stop when time > 5m`, reads the code-0 window, chooses the code, replaces the bit waves with `alter`, deletes the stop and resumes to 8 ms. The mismatch sample is drawn once, when the deck is read, so both windows share it.

Every record carries the bit voltages, and a window whose bits are not at its code fails, as does a record that ends before the window's end.

## Hazards met

- ngspice sets the next breakpoint of a PWL source only when the time reaches one of the source's own points. An `alter` that brings new times was stepped across (a 5 us step over the bit edge in a small test deck). The deck therefore already carries the change times with code 0 on both sides, and the `alter` only changes the levels.
- A `stop when` condition stays armed after it fires, and `resume` halts again at once. It must be deleted (`delete all`) before the resume.
- wrdata prints eight significant digits by default, which after 10 ms is a resolution of 100 ps. With the earlier 0.45 um logic the steps went down to tens of ps, 20,785 points of a 23 ms record printed as repeated times, and the waveform reader rejected the record as not increasing. The shortest step after 10 ms is now 131 ps, and the session sets `numdgt=12` to keep a margin. The response and distortion benches still write their 14 ms records at the default precision.

## Results

trim_steps ran on the nominal tt models and trim on the first two mismatch samples, both at 3.3 V and 27 C. The LSB from the netlist is 1.6376 mV.

| Code | +1 | +2 | +4 | +8 | +15 | -15 |
|---|---|---|---|---|---|---|
| Shift (mV) | 1.640 | 3.278 | 6.550 | 13.106 | 24.575 | -24.613 |
| trim_step_error_mv | 0.003 | 0.003 | -0.001 | 0.006 | 0.011 | -0.049 |

The code-0 window of trim_steps reads -0.435 mV.

| Sample | Untrimmed | Code | Trimmed | CPU |
|---|---|---|---|---|
| 1 | -9.477 mV | 6 | 0.407 mV | 219 s |
| 2 | -3.800 mV | 2 | -0.520 mV | 200 s |

trim_steps took 601 s of CPU for its 23 ms. None of the runs stopped, and every operating point converged without the transient fallback.

In the earlier deck the bits stood at their code from t = 0 while the supply ramped from zero, and the run of code -15 stopped during the ramp. On the present cells that deck ran 300 us without a stop, but its operating point, with 3.3 V gates on a 0 V supply, needed the transient fallback. Both benches now hold code 0 through the ramp. A run that reported every transistor terminal beyond 20 V, from 4.9 to 5.2 ms, showed no Newton runaway at the bit change, only the known ones on p1e and p2e (22 to 32 V, all recovered).

## Checks

We compared a continued window with a fresh run at code -15 on nominal tt models. The continued run changed from code 0 to -15 at 5.025 ms and was sampled from 7.049 ms. The fresh run set -15 at 25 us, after the supply ramp.

| Maximum step | Continued, 7 to 8 ms | Fresh, 4 to 5 ms | Fresh, 7 to 8 ms | Code 0, 4 to 5 ms | CPU of the continued run |
|---|---|---|---|---|---|
| 1 us | -24.962 mV | -24.945 mV | -24.934 mV | -0.394 mV | 209 s |
| 5 us | -25.021 mV | -25.002 mV | -24.997 mV | -0.435 mV | 186 s |

The continued figure is within 0.03 mV of the fresh run at either step, and the two steps agree within 0.06 mV at every figure, so the 5 us step of the other whole-filter benches is used.

Note that a code step is not fully settled after 2 ms. The slowest poles ring at about 1.2 kHz, and after the 30 LSB step from +15 to -15 the ten samples of trim_steps still spread by 0.5 mV. Their mean (-25.048 mV) is still within 0.05 mV of the fresh run, because the window spans about one ringing period.
