# OTA input polarity

## Failure

The first netlist of the OTA rested with its output at the supply in the unity-feedback testbench, and the reported offset was 1643 mV (the OTA testbench benches/ota.sp at tt).

## Cause

The gates of the input pair were swapped. The device whose drain drives the second stage had its gate on `inn`, so the loop closed with positive feedback.

## Fix

The pair device on the mirror's output side (node `first`) now takes `inp`, and the device on the diode side takes `inn`. The same run then gave an offset of -0.005 mV at tt.
