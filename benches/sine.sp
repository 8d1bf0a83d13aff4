NELTA converter on a 96.875 MHz full-scale sine, 128 samples
.include converter.inc

* INPUT
* 62 cycles in 128 samples. The phase comes from python3 -m nelta.stimulus, so that the
* record holds every code for a sampling instant near 0.095 ns after the CLK crossing.
VSOURCE source 0 sin(0.8 0.4 96.875e6 0 0 0.70)
Rsource source vin 50
.end
