* core_resp: the resp bench for fujin_core alone, with the real buffer as its load
.include ../cells/fujin_buffer.spice
.include resp.sp
