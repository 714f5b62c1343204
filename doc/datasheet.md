# Twin-loop BPSK demodulator datasheet

The macro recovers 10 Mb/s BPSK data from a 2.45 GHz carrier at -15 dBm on 50 ohm. Two phase-locked
loops share one NMOS LC VCO, and the second loop sees the LO with its wires swapped, so no quadrature
oscillator is needed. The comparator that picks the lower loop output also delivers the data, which
is valid up to one overall polarity. Every figure below comes from ngspice on the schematic netlists
of the leaf cells, as the table says; nothing is extracted yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm, AC-coupled inside |
| data | output | Demodulated data at CMOS levels, valid up to one polarity |
| en | input | Enable, high to run; low turns every current off |
| band0 to band4 | input | VCO band code, static, band4 is the MSB; a 1 switches a capacitor in and lowers the frequency |
| bal0 to bal6 | input | Balance code, static, sign-magnitude with bal6 the sign; 0 is no correction, a positive code raises U - L |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 25 | 85 | C |
| Carrier | 2400 | 2450 | 2500 | MHz |
| Input power | | -15 | | dBm |
| Data rate | | 10 | | Mb/s |

## Characteristics

RESULTS

## Main curves

CURVES

## Trim

Both codes are chosen at 25 C and 1.20 V. The band search steps the band code in a
successive-approximation search and reads the VCO frequency with the tune held at the middle of the
lock window, then picks the code nearest 2.45 GHz. The balance search applies no RF and steps the
balance code in a binary search of seven reads of the data pin, which brackets the comparator's trip
point between two codes.
