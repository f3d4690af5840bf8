.include benches/harness_unloaded.spice

* ADC SAMPLING CAPACITORS
* Tied to the outputs for good. The track bench puts them behind its own switches instead.
XCADCP outp 0 cap_cmim w=36.4u l=36.4u
XCADCN outn 0 cap_cmim w=36.4u l=36.4u
