# OTA layout

The OTA is one cell, ota, written by tools/ota_layout.py into build/ota.gds. Every device is a PCell of the kit (nmosHV, pmosHV, cmim, rhigh, rppd, ptap1, ntap1), and the script adds the gate heads, the wiring and the wells. design/ota.spice is unchanged. The cell is 224.6 um by 176.6 um (39,655 um2), of which the thirteen MIM plates take 18,737 um2.

The transistors sit in three rows under the Miller capacitors:

| Row | Devices | Tie |
|---|---|---|
| bottom, NMOS | xm7 (6 fingers), xm5, xsn, xm0, xbp | ptap1 on vss |
| middle, NMOS | xm1 and xm2 as single 10 um fingers in the order D A B B A A B B A D | ptap1 on vss |
| top, PMOS | xsp, xm3 and xm4 as 4 um fingers in the order D A B B A D, xm6 (6 fingers) | ntap1 on vdd, in one NWell |

A is xm1 (or xm3) and B is xm2 (or xm4). The pair and the mirror share one centre line, so the centroids of A and B coincide in both rows. Neighbouring fingers face each other with strips of the same net, and every role has as many drains on its left as on its right. The dummies (D) have gate, source and drain on the supply of their row, so LVS drops them as shorted devices. Netgen merges the parallel fingers, so xm3 and xm4 match the schematic's single 8 um devices.

## Wiring

Each source and drain strip gets a 0.4 um Metal1 with a column of Via1 and a Metal2 stub down or up to its Metal3 track. Each gate gets a poly head 0.55 um above the channel, clear of the pSD that the PMOS PCell draws 0.4 um past it, with contacts, Metal1 and a Metal2 stub to a track over the row. Metal2 runs only vertically and Metal3 only horizontally, so a stub crosses other tracks without touching them. Every track runs right to a Metal4 spine of its net in a channel between the devices and the resistors, and the spines carry the nets up to the capacitors. The script refuses a layout in which wires of two nets on one layer come closer than their space.

The twelve Miller units (36.6 um, zero on the top plate, out on the bottom plate) sit 2 um apart in a 4 by 3 array. TopMetal1 bridges join the top plates and Metal5 bridges the bottom plates, so the array is one capacitor to the eye of the wiring. A Metal5 tab takes out to its spine, and a TopMetal1 tab reaches a TopVia1 on a Metal5 island over the zero spine. The filter capacitor (51.6 um, gate over vss) is joined alike.

The resistors are straight PCell segments joined at their heads by Metal1: xrf as 30 rhigh segments of 110 um, xrz as 2 rppd segments of 75 um. Signoff's LVS merges them into one resistor each. Each segment adds the contact resistance of both its ends (160 ohm a contact for rhigh in the kit's model), which is small against the body.

| Port | Labelled on |
|---|---|
| vdd, vss, out, ib | Metal4 spine |
| inp, inn | Metal3 gate track over the pair |

## Results

The figures come from `signoff run signoff/ota.toml -j 2` on commit 8233559, which ended in SIGNOFF PASS in 15 s (21 s of user and 2 s of system time).

| Check | Result |
|---|---|
| DRC, the kit's deck with the extra rules | no violation |
| LVS | 26 devices and 6 ports match |
| Extracted wiring capacitance (ota.wiring_fF) | 1,098 fF |
| Planted drain on the wrong side | caught by LVS: 8 NMOS classes in the layout against 7 in the schematic |

The extracted netlist (`signoff extract signoff/ota.toml ota`, build/extracted/ota.spice) holds 80 devices: 35 MOS (31 and the 4 dummies), 30 rhigh and 2 rppd segments and 13 cap_cmim. Of the wiring, 152 fF lies between out and vss and 48 fF between out and zero. The inp net sees 46.0 fF to vss against 44.7 fF for inn, because its track spans the outer A fingers. The inn track lies between the inp track and the drain tracks, so inn couples 4.8 fF to first and 3.6 fF to mirror, where inp couples 4.2 fF to first and 0.2 fF to mirror. The first node carries 109.6 fF against 62.8 fF on mirror, since it also reaches the six gates of xm6 and the nulling resistor.

The testbench benches/ota_gain.sp holds the OTA open at a fixed load of 10 pF, with 1 uA into ib from vdd and the output held at vdd/2 through a 1 TH choke. Each row holds at all three corners on the extracted netlist:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_dc_gain (project) | at least 60 dB | 112.03 dB | 110.92 dB | 112.55 dB |
| ota_ugf (project) | at least 60 kHz | 118.17 kHz | 124.99 kHz | 116.95 kHz |
| phase margin, printed only | | 92.8 deg | 102.4 deg | 84.7 deg |

The bars come from the filter. Integrator 1 has the lowest feedback factor, 24 units of Ck1 against 78 on sum1 (0.31). We take 0.28 to leave room for the pair's gate capacitance, which was not measured. At 60 dB that leaves 0.36% of a step on the summing node, and at 60 kHz a 50 us phase leaves 0.5% unsettled, each about 0.04 dB against the 0.5 dB of the passband rows. The schematic gave 112.02 dB and 118.48 kHz at tt in a separate `signoff sim --schematic` run, so the wiring moves the unity-gain frequency by 0.3%.

The resistor totals come from a separate ngspice run at res_typ and 27 C, of a chain of the drawn segments against one device of the schematic's size:

| Resistor | Drawn | Schematic | Difference |
|---|---|---|---|
| xrf, rhigh 0.5 um | 10.695 Mohm (30 x 110 um) | 10.686 Mohm (3,300 um) | +0.09% |
| xrz, rppd 1 um | 38.68 kohm (2 x 75 um) | 38.61 kohm (150 um) | +0.18% |

## Failures met

- The script's own spacing guard stopped the first draw at xbp, whose gate stub and drain stub on Metal2 lie 0.29 um apart. That is legal (0.21 um), so the guard now asks for 0.25 um on Metal1 to Metal4, and the wide spaces on Metal5 and TopMetal1.
- The first ends of rhigh and rppd both dropped 1 um to their Metal2 jumpers, so the jumper of first crossed the end of ib. Each end now drops its own distance (1, 2, 3 and 4 um).
- DRC failed V2.a and V2.b at the ties (seven overlapping Via2). A stub down to the tie placed its own Via2 on the tie's Metal3, where the rail's Via2 every 2 um could overlap it. Stubs to the tie now end on the tie's Metal2 rail without a Via2.
- LVS then found 13 nets against 12, with a source strip of xm0 open. The tie and its rails were sized from a group width that assumed the 0.6 um finger gap, while whole devices are placed 3 um apart, so the bottom tie ended 9 um short of xm0 and xbp. Before, the stub's Via2 had reached the Metal3 track, which runs to the spine, and hid the error. One function now gives the gap to both the placement and the width.
- ngspice's control language has no sgn(), and the bench stopped there. The phase at 10 mHz is already 2 deg past 180, because the dominant pole lies near 0.3 Hz, so the margin is counted from +180 or -180 by the sign of that phase, not from the phase itself.
