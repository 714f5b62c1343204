# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Floating ground in the inlined macro

The first lock run showed U equal to L and the tune drifting up to 0.85 V. The benches place the
macro's body at the top level to reach the tank and the tune, and the macro's `vss` port was left as
a plain node there. The inlined body now grounds `vss`.

## Lock window read from a clipped characteristic

The first window reading divided U - L by its own peak, but with the balun's full swing the upper
branch clips near 0.76 V and the lower one bottoms near 0.03 V, so the peak understated A and put the
window too high (0.18 to 0.36 V instead of 0.09 to 0.29 V at tt). The characteristic is now fitted
as a cosine of the known LO phase on the unclipped samples only.

## Timestep too small on the ground source

The first 2.2 us demodulation run stopped at 1.1 us with 'timestep too small' on the branch of the
0 V source that tied the inlined macro's `vss` to ground. The inlined body now names ground `0`
directly, and no source sits in the ground return.

## Phase kick at a carrier flip

At each carrier flip the selected branch rises from its lock value towards Vdc before the comparator
opens its switch, and the tune follows it. These attempts were made on the whole macro in the 500 ns
lock transient, with the carrier in the middle of the window unless stated.

| Attempt | Handover | Kick at tt | Result |
|---|---|---|---|
| 1 | Comparator with a fixed dead zone of about 0.1 V and a 1.5 ns hold, no tune network | 70 deg | Locks and demodulates at tt; at ss_cold the kick reaches 89 deg and the loop slips 180 deg (one bit error) |
| 2 | Separate dead-zone detector with a resistor between the pair sources, lag-lead of 300 ohm and 5.9 pF on the tune | 21 to 23 deg | The dead zone follows the bias current, 0.15 V at ss_cold, 0.30 V at tt and none at ff_hot; near the window's low-|c| edge it is as wide as the locked separation, so the loop never closes there |

The cause is that any fixed threshold on |U - L| must stay below the smallest locked separation
(about 0.3 V), so it opens the switch only near the crossing.
