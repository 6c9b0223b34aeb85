* pair_tb_mc_pair -- the laid-out pair for tap_tb_mc (sourced per state): one source drives both taps, each through its own 50 ohm
@HEADER@
Vs src 0 dc 0 sin(0 @AREF@ @F0@)
@BODYSRC@
Rsa src rfa @RSRC@
XP rfa outa rfb outb 0 @BODYPIN@ @CELL@
Rpa outa 0 @PADR@
Cpa outa 0 @PADC@
Rsb src rfb @RSRC@
Rpb outb 0 @PADR@
Cpb outb 0 @PADC@
.end
