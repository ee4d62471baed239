* humtia bench fixtures

* range and its full scale
* A channel deck declares .param range = 0 after its includes, and signoff
* writes its own after the deck. ngspice uses the last .param range of the
* deck everywhere, full_scale included, so this one only serves the block
* decks that include this file and never name a range.
.param range = 0
.param full_scale = {1u*pow(5, range)}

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

* The channel as the benches set it up: supply, reference, enable,
* photodiode, the channel with its loops brought out, and the ADC load.
* A closed-loop bench joins tia_drive to tia_out, inn to fb and cm to out
* on its instance line. The range pins are driven by the bench.
* en follows the supply ramp when on is 0, otherwise it rises at on with a
* 10 ns edge; it falls at off. An on beyond the run holds en low.
* The DC values serve the operating point of the analysis decks.
.subckt channel_pins vdd en rng0 rng1 vref pd out tia_drive tia_out inn fb cm
+ params: ramp=10u on=0 off=10

Vsupply vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})

Vreference reference 0 DC 0.3
Rreference reference vref 100

Venable enable 0 DC {on > 0 ? 0 : vdd}
+ PWL(0 0 {on > 0 ? on : ramp/2} {on > 0 ? 0 : vdd/2} {on > 0 ? on + 10n : ramp} {vdd} {off} {vdd} {off + 10n} 0)
Renable enable en 1k

Xpd pd photodiode
Xdut vdd 0 en rng0 rng1 vref pd out tia_drive tia_out inn fb cm humtia_open
Xload out adc_load

.ends channel_pins

* The same channel in one range. The range pins rise with the supply, so
* that neither pin ever sits above it. A code from 0 to 3 (rng1 rng0 as a
* binary number) overrides the range, for the invalid code 10.
.subckt channel vdd en vref pd out tia_drive tia_out inn fb cm
+ params: range=0 code=-1 ramp=10u on=0 off=10

.param level0 = {code < 0 ? (range >= 1 ? vdd : 0) : (code == 1 ? vdd : (code == 3 ? vdd : 0))}
.param level1 = {code < 0 ? (range >= 2 ? vdd : 0) : (code >= 2 ? vdd : 0)}
Vrange0 range0 0 DC {level0} PWL(0 0 {ramp} {level0})
Rrange0 range0 rng0 1k
Vrange1 range1 0 DC {level1} PWL(0 0 {ramp} {level1})
Rrange1 range1 rng1 1k

Xpins vdd en rng0 rng1 vref pd out tia_drive tia_out inn fb cm channel_pins ramp={ramp} on={on} off={off}

.ends channel
