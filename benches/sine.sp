NELTA converter on a 96.875 MHz full-scale sine, 128 samples
.include converter.inc
.include record.inc

* INPUT
* 62 cycles in 128 samples. The phase comes from python3 -m nelta.stimulus --first 22.5e-9
* --aperture 60e-12, so that every code holds a sample at least 0.1 LSB deep for a sampling
* instant 50 ps to 70 ps after the CLK crossing.
VSOURCE source 0 sin(0.8 0.4 96.875e6 0 0 7.65)
Rsource source vin 50
.end
