NELTA converter on a 128-sample ramp
.include converter.inc
.include record.inc

* INPUT
* Four samples in each code, at 1/8, 3/8, 5/8 and 7/8 of the LSB: 6.25 mV a period, the first
* sample at 0.4 V + 3.125 mV for a sampling instant 0.15 ns after the CLK crossing at 22.5 ns.
VSOURCE source 0 pwl(0 0.374812 670n 1.212312)
Rsource source vin 50
.end
