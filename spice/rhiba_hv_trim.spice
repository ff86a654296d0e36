.subckt rhiba_hv_trim vdd vss trim3 trim2 trim1 trim0 degen comp out

* code buffers
xmp_inv3a bit3_b trim3 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv3a bit3_b trim3 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv3b bit3 bit3_b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv3b bit3 bit3_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv2a bit2_b trim2 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv2a bit2_b trim2 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv2b bit2 bit2_b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv2b bit2 bit2_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv1a bit1_b trim1 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv1a bit1_b trim1 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv1b bit1 bit1_b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv1b bit1 bit1_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv0a bit0_b trim0 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv0a bit0_b trim0 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmp_inv0b bit0 bit0_b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ static, long for low leakage
xmn_inv0b bit0 bit0_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ static, long for low leakage

* bias resistor, base of 38 cells then segments of 8, 4, 2 and 1 cells
* the unit cell is 846 ohm at typ, of which both heads make 17.5 ohm, so that r at code
* 1000b is the 38.5 kohm that the bias block needs for 2 ua
xr_base1 degen base1 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base2 base1 base2 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base3 base2 base3 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base4 base3 base4 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base5 base4 base5 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base6 base5 base6 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base7 base6 base7 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base8 base7 base8 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base9 base8 base9 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base10 base9 base10 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base11 base10 base11 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base12 base11 base12 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base13 base12 base13 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base14 base13 base14 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base15 base14 base15 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base16 base15 base16 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base17 base16 base17 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base18 base17 base18 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base19 base18 base19 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base20 base19 base20 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base21 base20 base21 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base22 base21 base22 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base23 base22 base23 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base24 base23 base24 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base25 base24 base25 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base26 base25 base26 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base27 base26 base27 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base28 base27 base28 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base29 base28 base29 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base30 base29 base30 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base31 base30 base31 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base32 base31 base32 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base33 base32 base33 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base34 base33 base34 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base35 base34 base35 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base36 base35 base36 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base37 base36 base37 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_base38 base37 seg3 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_1 seg3 seg3_1 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_2 seg3_1 seg3_2 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_3 seg3_2 seg3_3 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_4 seg3_3 seg3_4 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_5 seg3_4 seg3_5 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_6 seg3_5 seg3_6 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_7 seg3_6 seg3_7 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg3_8 seg3_7 seg2 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg2_1 seg2 seg2_1 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg2_2 seg2_1 seg2_2 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg2_3 seg2_2 seg2_3 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg2_4 seg2_3 seg1 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg1_1 seg1 seg1_1 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg1_2 seg1_1 seg0 vss rppd w=4u l=12.75u b=0 $ unit cell
xr_seg0_1 seg0 vss vss rppd w=4u l=12.75u b=0 $ unit cell

* bias resistor switches
* each adds about 6 % to its segment. less makes the top step too large when cold, and
* more keeps the range from reaching 0.74 and 1.36 when hot
xmn_sw3 seg3 bit3 seg2 vss sg13_hv_nmos w=3.55u l=0.45u ng=1 $ on-resistance scaled to the weight
xmn_sw2 seg2 bit2 seg1 vss sg13_hv_nmos w=7.1u l=0.45u ng=1 $ on-resistance scaled to the weight
xmn_sw1 seg1 bit1 seg0 vss sg13_hv_nmos w=14.2u l=0.45u ng=2 $ on-resistance scaled to the weight
xmn_sw0 seg0 bit0 vss vss sg13_hv_nmos w=28.4u l=0.45u ng=4 $ on-resistance scaled to the weight

* zero resistor, one quarter of the bias resistor in the same cell
* base of 9.5 cells, then segments of 2, 1, 1/2 and 1/4 cell next to out
xrz_base1 comp zbase1 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base2 zbase1 zbase2 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base3 zbase2 zbase3 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base4 zbase3 zbase4 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base5 zbase4 zbase5 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base6 zbase5 zbase6 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base7 zbase6 zbase7 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base8 zbase7 zbase8 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_base9 zbase8 zbase9 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_half1 zbase9 zseg3 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_half2 zbase9 zseg3 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg3_1 zseg3 zseg3_1 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg3_2 zseg3_1 zseg2 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg2_1 zseg2 zseg1 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg1_1 zseg1 zseg0 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg1_2 zseg1 zseg0 vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg0_1 zseg0 out vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg0_2 zseg0 out vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg0_3 zseg0 out vss rppd w=4u l=12.75u b=0 $ unit cell
xrz_seg0_4 zseg0 out vss rppd w=4u l=12.75u b=0 $ unit cell

* dummy units, every terminal on vss
xr_dummy1 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy2 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy3 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy4 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy5 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy6 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy7 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy8 vss vss vss rppd w=4u l=12.75u b=0 $ row end
xr_dummy9 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy10 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy11 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy12 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy13 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy14 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy15 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy16 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy17 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy18 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy19 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy20 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy21 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy22 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy23 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy24 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy25 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy26 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy27 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy28 vss vss vss rppd w=4u l=12.75u b=0 $ shield between the r and rz strings
xr_dummy29 vss vss vss rppd w=4u l=12.75u b=0 $ spare place at the end of the r string
xr_dummy30 vss vss vss rppd w=4u l=12.75u b=0 $ spare place at the end of the r string
xr_dummy31 vss vss vss rppd w=4u l=12.75u b=0 $ spare place at the end of the r string

* zero resistor switches
* 5.3 times the width of the bias string switches: 4 for the quarter-size segments and 1.3
* because the body effect at 0.8 v lowers their overdrive. the shares then match, so rz tracks r
xmn_zsw3 zseg3 bit3 zseg2 vss sg13_hv_nmos w=18.8u l=0.45u ng=3 $ on-resistance scaled to the weight
xmn_zsw2 zseg2 bit2 zseg1 vss sg13_hv_nmos w=37.6u l=0.45u ng=6 $ on-resistance scaled to the weight
xmn_zsw1 zseg1 bit1 zseg0 vss sg13_hv_nmos w=75.2u l=0.45u ng=12 $ on-resistance scaled to the weight
xmn_zsw0 zseg0 bit0 out vss sg13_hv_nmos w=150.4u l=0.45u ng=24 $ on-resistance scaled to the weight

.ends
