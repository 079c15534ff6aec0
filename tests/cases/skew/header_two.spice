.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOSlv.lib mos_ff
