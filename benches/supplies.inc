.include rails.inc

* ENABLE
* en is held high
Ven en_s 0 {vdd18}
Ren en_s en 1k
