* The cells of bench sim
* sampling_core, extracted by Magic
.subckt sampling_core COL VREF INN INP OUTP OUTN CTB AZ AZ_B VSS
.ends
