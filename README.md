# mach-skew

mach-skew sizes the sampling-clock PLL of a four-slice time-interleaved ADC on SKY130 at 1.8 V. It starts from the converter's own budgets (Gaussian back-off, skew as a multiplicative error, gain and offset) with the method of "Practical Considerations for Application Specific Time Interleaved ADCs", turns them into loop values and transistor sizes, and proves the method on a charge-pump PLL that it sizes, draws, lays out and signs off. The design notes are in doc/ and the open items are in signoff/pending.

The first cell through the whole flow is the current-starved ring VCO (doc/vco.rst). The other cells of the PLL are listed in signoff/pending until they are built.

## Set-up

    make          # netlists, layouts and sign-off of every cell
    make test     # the tests, then sign-off; this is what CI runs

`make lock` copies the locked specification from ../shared/lock into the project (developers only, CI never reads it).

## Tools

| Tool | Used for |
|---|---|
| xschem | batch netlists of the schematics in xschem/ |
| Magic | layouts from the scripts in layout/, with the kit's device generators |
| ngspice | the benches in benches/ |
| Netgen and KLayout | run by signoff for LVS and DRC |
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and the specification table over corners |
| Python 3.11 with pytest | bench post scripts and their tests (.ci/run installs pytest into .venv) |
| sky130A | the process kit, in $PDK_ROOT |

`signoff` is a tool that the project needs and does not contain. Its configuration is signoff/pll.toml, which includes signoff/pll.limits.toml, an exact copy of the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | the parameter file design/pll_params.tcl that schematics and layouts read |
| xschem/ | schematics and symbols |
| layout/ | Magic scripts that draw each cell |
| benches/ | ngspice benches and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest tests of the project's own scripts |
