* SUPPLIES AND REFERENCE
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}
Vrefs vref_s 0 1.2
Rref vref_s vref 1k
