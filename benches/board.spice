* Board passives
* Output filter: 470 nH with 80 mohm DCR and 1.2 kohm in parallel (Q of 20 at 20 MHz), 470 nF with
* 10 mohm ESR. The inductor current and the capacitor voltage start at the given values.
.subckt outputfilter sw vout il0=0
linductor sw coil 470n ic={il0}
rdcr coil vout 0.08
rparallel sw vout 1.2k
rcesr vout cap 0.01
ccap cap 0 470n
.ends outputfilter

* Control-domain supply: a regulator output through 0.5 ohm with 1 uF beside the macro
.subckt vddsupply vdd_source vdd_pin
rsource vdd_source vdd_pin 0.5
cdecouple vdd_pin 0 1u
.ends vddsupply
