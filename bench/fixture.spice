* Sources and loads around the macro pins. Every resistor here is the
* bench's, not the macro's, so all are noiseless.

* SUPPLY, REFERENCE AND BIAS
Vsupply vsupply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Rsupply vsupply vdd 1 noisy=0
Vreference vreference 0 {vref}
Rreference vreference vref 1k noisy=0
Ibias vdd ibias dc {ibias} pwl(0 {ibias} 1 {ibias})
Ribias vdd ibias 10meg noisy=0

* INPUT DRIVER
Rsource vin_drive vin 10 noisy=0

* TRIM PINS
* Each driver follows VDD with a gain of 0 or 1, as the logic that holds
* the code does when the supply ramps.
Etrim0 trim0_drive 0 vdd 0 0
Etrim1 trim1_drive 0 vdd 0 0
Etrim2 trim2_drive 0 vdd 0 0
Etrim3 trim3_drive 0 vdd 0 0
Etrim4 trim4_drive 0 vdd 0 0
Rtrim0 trim0_drive trim0 1k noisy=0
Rtrim1 trim1_drive trim1 1k noisy=0
Rtrim2 trim2_drive trim2 1k noisy=0
Rtrim3 trim3_drive trim3 1k noisy=0
Rtrim4 trim4_drive trim4 1k noisy=0

* POWER-DOWN PIN
Vpd pd_drive 0 dc 0 pwl(0 0 1 0)
Rpd pd_drive pd 1k noisy=0

* ADC LOAD
Vsense adc_load out 0
Rload adc_load adc_ref 100 noisy=0
Cload adc_load adc_ref 0.5p
Vadc adc_ref 0 {vadc}
Hsense iout 0 Vsense 1

.csparam bench_vdd = {vdd}
