# Pad and ESD

pad_esd (`pad vdd vss`) is the pad load at either end of every interposer line. It holds the kit's diodevdd_2kv (pad up to vdd) and diodevss_2kv (pad down to vss) and the pad metal. The kit's bondpad model is empty, so the pad metal is a plain 148.2 fF C from pad to vss. That C does not follow the cap corner, so only the diode junctions move across corners.

| port | role |
|---|---|
| pad | signal |
| vdd | ESD up-diode cathode |
| vss | ESD down-diode anode, pad metal return |

The C was sized so that the diode junctions plus the metal give 200 fF at tt with the pad at vdd/2. The diode junctions account for about 52 fF there.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| pad_cap_ff, small signal at pad = vdd/2, 100 MHz | 200.05 | 202.54 | 198.05 | schematic, benches/blocks/pad_esd_tb.sp |

Each diode subcircuit also contains the kit's vdd to vss substrate diode. Two pad_esd instances on one supply pair therefore add two of those diodes between the rails, which is harmless.
