* humtia bench fixtures

* photodiode: 50 pF junction and 1 GOhm shunt; the photocurrent source is the bench's own (Iph pd 0)
.subckt photodiode pd
Cj pd 0 50p
Rsh pd 0 1g
.ends photodiode

* ADC pin and filter
.subckt adc_load out
Cadc out 0 500p
Radc out 0 10k
.ends adc_load

* chip reference, 0.3 V behind 100 Ohm
.subckt reference vref
Vsource source 0 0.3
Rsource source vref 100
.ends reference
