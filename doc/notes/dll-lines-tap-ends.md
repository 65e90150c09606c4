# DLL lines: tap diffusion at the line ends

**Failed.** The first cut of `layout/dll_lines.py` drew each leaf's substrate and well taps as diffusion strips across the leaf's full pitch, so that neighbours merged into one strip. At the two ends of a line the strips then ended exactly at the edge of the NWell and of the pSD. The kit's DRC deck reported NW.e (NWell enclosure of an n+ tie, 0.24 um) and pSD.c1 (pSD enclosure of p+ active, 0.03 um), six and two places in each line (`signoff run signoff/dll_lines.toml --only drc,lvs,pex`, first run of 2026-12-20).

**Fix.** The tap diffusion of every leaf now stops 0.3 um short of its sides and the pSD 0.25 um short, and the contacts are spread over what remains. Neighbouring strips are 0.6 um apart, which Act.b allows. NWell and pSD still run to the leaf's sides, so they join across leaves. The next run had no DRC violation in either line.
