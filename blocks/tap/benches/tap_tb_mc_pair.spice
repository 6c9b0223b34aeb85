* tap_tb_mc_pair -- circuit of the matched pair for tap_tb_mc (sourced per state)
@HEADER@
Vs src 0 dc 0 sin(0 @AREF@ @F0@)
@BODYSRC@
Rsa src rfa @RSRC@
XA rfa outa 0 @BODYPIN@ @CELL@
Rpa outa 0 @PADR@
Cpa outa 0 @PADC@
Rsb src rfb @RSRC@
XB rfb outb 0 @BODYPIN@ @CELL@
Rpb outb 0 @PADR@
Cpb outb 0 @PADC@
.end
