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
