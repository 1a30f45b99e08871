* One DAC side as the converter sees it: the drawn array (cdac) and its gate
* decoders, which stay schematic
.include cdac.spice
.include bpdecode.spice

.subckt dac_side vin top mid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 samp drv rst vref vcm vdda vss

* DECODERS
xd9 d9 samp drv sampb9 pg9 ng9 vdda vss bpdecode
xd8 d8 samp drv sampb8 pg8 ng8 vdda vss bpdecode
xd7 d7 samp drv sampb7 pg7 ng7 vdda vss bpdecode
xd6 d6 samp drv sampb6 pg6 ng6 vdda vss bpdecode
xd5 d5 samp drv sampb5 pg5 ng5 vdda vss bpdecode
xdx vss samp drv sampbx pgx ngx vdda vss bpdecode
xd4 d4 drv pg4 ng4 vdda vss bpdecode_lsb
xd3 d3 drv pg3 ng3 vdda vss bpdecode_lsb
xd2 d2 drv pg2 ng2 vdda vss bpdecode_lsb
xd1 d1 drv pg1 ng1 vdda vss bpdecode_lsb
xd0 d0 drv pg0 ng0 vdda vss bpdecode_lsb

* ARRAY
xarray vin top mid samp rst vcm vref vss
+ sampb9 sampb8 sampb7 sampb6 sampb5 sampbx
+ pg9 ng9 pg8 ng8 pg7 ng7 pg6 ng6 pg5 ng5 pgx ngx
+ pg4 ng4 pg3 ng3 pg2 ng2 pg1 ng1 pg0 ng0 cdac
.ends dac_side
