"""Measurement, trim and loop-model code of the twin-loop BPSK demodulator."""
