* SUPPLIES
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}

* REFERENCE AND ENABLE
Vrefs vref_s 0 1.2
Rref vref_s vref 1k

* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100
