* Test case for sika_meas.offset_terms: a top with one instance of stage.
.subckt top VDD VSS INP INN OUTP OUTN
xamp VDD VSS INP INN OUTP OUTN stage
xbias VDD VSS bias $ a block with no matched device
.ends top
