# RST_N reaches TX_EN through the clear arc of tx_en_q. OpenSTA leaves preset and clear arcs out of
# paths by default, which would leave that bound in the SDC with nothing to time. The flow sources
# this file inside a procedure, so the variable is named in full.
set ::sta_preset_clear_arcs_enabled 1
