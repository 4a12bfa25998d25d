# Sampled OTA noise above the unity-gain frequency

## Failure

The first run of the model bench at tt gave 342 uVrms of output noise to 5 kHz, against the specification's 150 uVrms and the plan's budget of 125 uVrms. The folded kT/C share was 77 uVrms, as planned. The rest came from the OTAs, and most of it from the phase in which each OTA holds: OTA 3's output noise sampled by the ADC at the end of phase 2 alone gave 189 uVrms.

## Cause

The plan budgeted the OTA noise as F kT/(beta Cc), which assumes that the output noise ends at the closed loop's corner. In the OTA of the first cut it does not. A .noise run of integrator 1's fixture in its hold phase at tt (output v1, one frequency point at 1 MHz, contributions listed by device) gave 159 nV/sqrt(Hz) at 1 MHz, where the closed loop is already down to 0.33. The largest contributions were the bias reference's resistor (81 nV), its mirror devices xp3 and xn1 (73 and 59 nV) and the OTA's own diode xm0 (53 nV). The reference's noise current is mirrored six times into the output sink xm7, and above the unity-gain frequency the loop no longer suppresses it. Integrated from 5 kHz to 1 GHz this output noise was 298 uVrms in the hold phase, and the switched capacitors (and the ADC, for out) sample it with a bandwidth of several MHz.

## Fix

Three changes, each measured with the model bench's block deck and the model at the corner named below (the analytic total, which agrees with the Welch estimate within 0.1%):

| Step | tt | ff_hot |
|---|---|---|
| first cut | 342 uV | |
| 4 pF from the mirror's gate to vss | 235 uV | |
| 1 Mohm rppd and 4 pF in the mirror's gate line instead | 183 uV | |
| and 5 pF on v1 and v2 | 142 uV | 163 uV |
| and 10 pF on v1 and v2, 5 pF more on out | | 153 uV |
| and Cc of 16 pF (eight 2 pF plates) | | 145 uV |
| Cc of 16 pF with only 5 pF on v1 and v2 | | 156 uV |

- The mirror's gates (xm5, xm7) sit behind 1 Mohm of rppd and 4 pF, a 40 kHz lowpass. The diode xm0 stays on the reference's line.
- The ladder cell loads v1 and v2 with 10 pF each and out with 5 pF beside the ADC's 5 pF. The loads narrow the band of the OTA's output noise.
- Cc is 16 pF, because the sampled thermal noise goes as kT/(beta Cc) and not as gm.

With the final design the model bench gave 126.4 uVrms at tt (signoff sim of the model bench). The phase margins went up, to 84.2, 79.1 and 84.7 deg at ff_hot and 86.6, 83.3 and 87.1 deg at ss_cold (signoff sim of the stability bench). The loop's unity-gain frequency fell to 55 to 161 kHz, which still settles a 49 us phase to better than 1e-7. The plan's 200 to 400 kHz no longer holds. The MIM grows by 12 pF in each OTA (8 pF of Cc and the 4 pF filter) and by 25 pF of loads, 61 pF or about 41,000 um2 in all.

The model then held no stray capacitance on its summing nodes. With the strays that each OTA's fixture shows (doc/notes/model-summing-node-strays.md) the estimate is 128.7 uVrms at tt and 148.3 uVrms at ff_hot (signoff sim of the model bench at each corner), about 1% under the limit at ff_hot. It is an estimate from .noise.

The bias filter, the loads, the input pair and Cc were changed again to hold the noise 15% inside its limit at the hot crossings (ota-noise-margin.md). The output-stage noise above the crossover, not kT/(beta Cc), turned out to set the OTA's share, so Cc is no longer the main lever.
