.subckt pad_esd pad vdd vss
* ESD
Xd1 vdd pad vss diodevdd_2kv        ; pad up to vdd
Xd2 vdd pad vss diodevss_2kv        ; pad down to vss
* PAD METAL
* The kit's bondpad model is empty, so the pad metal is a plain C that does
* not follow the cap corner. Sized for 200 fF in total at vdd/2, tt.
Cpad pad vss 148.2f
.ends pad_esd
