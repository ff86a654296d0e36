.subckt rhiba_trim vdd vss trim3 trim2 trim1 trim0 degen comp out

* code buffers
* long pull-ups, because a short lv pmos leaks ten times more at ff 85 c
xmp_inv3a bit3_b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv3a bit3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv3b bit3 bit3_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv3b bit3 bit3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv2a bit2_b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv2a bit2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv2b bit2 bit2_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv2b bit2 bit2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv1a bit1_b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv1a bit1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv1b bit1 bit1_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv1b bit1 bit1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv0a bit0_b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv0a bit0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small
xmp_inv0b bit0 bit0_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static, long for low leakage
xmn_inv0b bit0 bit0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static, small

* bias resistor, base of 38 cells then segments of 8, 4, 2 and 1 cells
* the unit cell is 526 ohm at typ, of which both heads make 17.5 ohm
xr_base1 degen base1 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base2 base1 base2 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base3 base2 base3 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base4 base3 base4 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base5 base4 base5 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base6 base5 base6 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base7 base6 base7 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base8 base7 base8 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base9 base8 base9 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base10 base9 base10 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base11 base10 base11 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base12 base11 base12 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base13 base12 base13 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base14 base13 base14 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base15 base14 base15 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base16 base15 base16 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base17 base16 base17 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base18 base17 base18 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base19 base18 base19 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base20 base19 base20 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base21 base20 base21 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base22 base21 base22 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base23 base22 base23 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base24 base23 base24 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base25 base24 base25 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base26 base25 base26 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base27 base26 base27 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base28 base27 base28 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base29 base28 base29 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base30 base29 base30 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base31 base30 base31 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base32 base31 base32 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base33 base32 base33 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base34 base33 base34 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base35 base34 base35 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base36 base35 base36 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base37 base36 base37 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_base38 base37 seg3 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_1 seg3 seg3_1 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_2 seg3_1 seg3_2 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_3 seg3_2 seg3_3 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_4 seg3_3 seg3_4 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_5 seg3_4 seg3_5 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_6 seg3_5 seg3_6 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_7 seg3_6 seg3_7 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg3_8 seg3_7 seg2 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg2_1 seg2 seg2_1 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg2_2 seg2_1 seg2_2 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg2_3 seg2_2 seg2_3 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg2_4 seg2_3 seg1 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg1_1 seg1 seg1_1 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg1_2 seg1_1 seg0 vss rppd w=4u l=7.85u b=0 $ unit cell
xr_seg0_1 seg0 vss vss rppd w=4u l=7.85u b=0 $ unit cell

* bias resistor switches
* each adds about 8 % to its segment instead of 3 %, because their gate leakage at ff 85 c
* sets the standby current of the block. scaling with the weight keeps the code steps even
xmn_sw3 seg3 bit3 seg2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ on-resistance scaled to the weight
xmn_sw2 seg2 bit2 seg1 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ on-resistance scaled to the weight
xmn_sw1 seg1 bit1 seg0 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ on-resistance scaled to the weight
xmn_sw0 seg0 bit0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ on-resistance scaled to the weight

* zero resistor, one eighth of the bias resistor in the same cell
* base of 4.75 cells, then segments of 1, 1/2, 1/4 and 1/8 cell next to out
xrz_base1 comp zbase1 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_base2 zbase1 zbase2 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_base3 zbase2 zbase3 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_base4 zbase3 zbase4 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_half1 zbase4 zbase5 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_half2 zbase4 zbase5 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_quarter1 zbase5 zseg3 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_quarter2 zbase5 zseg3 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_quarter3 zbase5 zseg3 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_quarter4 zbase5 zseg3 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg3_1 zseg3 zseg2 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg2_1 zseg2 zseg1 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg2_2 zseg2 zseg1 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg1_1 zseg1 zseg0 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg1_2 zseg1 zseg0 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg1_3 zseg1 zseg0 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg1_4 zseg1 zseg0 vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_1 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_2 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_3 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_4 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_5 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_6 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_7 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell
xrz_seg0_8 zseg0 out vss rppd w=4u l=7.85u b=0 $ unit cell

* dummy units, every terminal on vss
xr_dummy1 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy2 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy3 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy4 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy5 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy6 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy7 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy8 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy9 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy10 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy11 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy12 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy13 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy14 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy15 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy16 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy17 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy18 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy19 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy20 vss vss vss rppd w=4u l=7.85u b=0 $ shield between the r and rz strings
xr_dummy21 vss vss vss rppd w=4u l=7.85u b=0 $ second shield column, which keeps the r taps clear of the rz switches
xr_dummy22 vss vss vss rppd w=4u l=7.85u b=0 $ second shield column, which keeps the r taps clear of the rz switches
xr_dummy23 vss vss vss rppd w=4u l=7.85u b=0 $ second shield column, which keeps the r taps clear of the rz switches
xr_dummy24 vss vss vss rppd w=4u l=7.85u b=0 $ second shield column, which keeps the r taps clear of the rz switches
xr_dummy25 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy26 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy27 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy28 vss vss vss rppd w=4u l=7.85u b=0 $ row end
xr_dummy29 vss vss vss rppd w=4u l=7.85u b=0 $ spare place in the first rz band
xr_dummy30 vss vss vss rppd w=4u l=7.85u b=0 $ spare place in the first rz band
xr_dummy31 vss vss vss rppd w=4u l=7.85u b=0 $ spare place in the first rz band
xr_dummy32 vss vss vss rppd w=4u l=7.85u b=0 $ spare place beside base37
xr_dummy33 vss vss vss rppd w=4u l=7.85u b=0 $ spare place beside base37
xr_dummy34 vss vss vss rppd w=4u l=7.85u b=0 $ spare place beside base37

* zero resistor switches
* equal widths give the least total width for 5 % of rz at slow with every switch on and out at 0.75 v
xmp_sw3 zseg3 bit3_b zseg2 vdd sg13_lv_pmos w=200u l=0.13u ng=40 $ about 24 ohm at typ, 31 ohm at slow
xmp_sw2 zseg2 bit2_b zseg1 vdd sg13_lv_pmos w=200u l=0.13u ng=40 $ about 24 ohm at typ, 31 ohm at slow
xmp_sw1 zseg1 bit1_b zseg0 vdd sg13_lv_pmos w=200u l=0.13u ng=40 $ about 24 ohm at typ, 31 ohm at slow
xmp_sw0 zseg0 bit0_b out vdd sg13_lv_pmos w=200u l=0.13u ng=40 $ about 24 ohm at typ, 31 ohm at slow

.ends
