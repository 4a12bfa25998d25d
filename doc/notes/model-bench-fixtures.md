# Model bench: fixture artefacts in the referred noise and the DC gain

The model takes each OTA's input-referred noise from .noise of the OTA in its integrator's feedback, in the phase where it holds, and its DC gain from the same fixture. Five problems were met on the way.

- **Resonance of the DC closure.** With 1e9 H across the integrating capacitor, as in the stability bench, the closure resonates near 3 Hz. The referred noise of OTA 1 at ff_hot read 16.2 uV/sqrt(Hz) at 3.16 Hz against 5.1 for OTA 2. The model bench now closes with 1e15 H, which resonates near 3 mHz, below its sweeps from 0.1 Hz.
- **Leakage at 85 C.** Below about 10 Hz the summing node, closed at DC by an inductor alone, integrates the junction leakage noise of its switches. At ff_hot the referred noise at 0.1 Hz was 115 uV/sqrt(Hz) against 19 at tt, and it rose faster than 1/f. In the filter the damped ladder gives that node a DC path, and the leakage charge per period is far below the kT/C charge. The flicker coefficient K of K/f is therefore fitted from 10 Hz to 1 kHz.
- **White floor.** The least referred density lies at the top of the sweep (46 nV/sqrt(Hz) at 1 GHz), where the closed loop has fallen away. The floor is now sought below the frequency where the closed loop in either phase falls under 0.9 of its mid-band value.
- **DC gain.** The first bench read the closed loop at 1 mHz, which the closure's resonance lifts above unity by about 1e-7. The bench now takes the DC transfer (tf), but A/(1 + A) is resolved only to about 1e-7 (ss_cold read -7.2e-8), so a gain above 1e7 is taken as 1e7. The error of that gain in the model is 1e-7 of the signal.
- **Run length.** The first whole-filter run of the bench ran to 14 ms, because its window was taken as ten tone periods instead of ten clock periods. It now stops at 5 ms.

Before relying on the OTA's nulling resistor and the bias filter, rppd was checked in .noise: a 39 kohm resistor against rppd (w=1u l=150u) with no DC current gave 17.93 nV/sqrt(Hz) at the middle node, where 4kT of the two in parallel gives 17.9 nV/sqrt(Hz). With 12.9 uA through it the same divider gave 19.8 nV/sqrt(Hz) at 1 kHz, so rppd also has flicker noise when it carries current.
