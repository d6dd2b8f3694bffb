* First-integrator loops under Middlebrook probes

* integ1, p1 (ticks 9 to 15): CF1 on the OTA input, summing node at vcm, CS1 sampling
xbias_a vdda 0 hi lo vrefp vrefn vcm_a ibc_a ib1_a ib2_a bias
* the CCIA's sink, unused here
rccia_a ibc_a vdda 100k
xota_a vdda 0 gp_a gn_a outp_a outn_a vcm_a ib1_a hi lo lo hi lo hi integ1_ota
vinj_a_p v1p_a outp_a dc 0 ac 0.5
vinj_a_n v1n_a outn_a dc 0 ac 0.5 180
iinj_a_p 0 v1p_a dc 0 ac 0
iinj_a_n 0 v1n_a dc 0 ac 0 180
xcore_a vdda 0 vip_a vin_a vcm_a vcm_a vrefp vrefn vcm_a gp_a gn_a v1p_a v1n_a
+ hi lo lo hi hi lo hi lo lo hi lo hi lo hi lo hi lo hi integ1_core
cw_gp_a gp_a 0 5f
cw_gn_a gn_a 0 5f
cw_v1p_a v1p_a 0 5f
cw_v1n_a v1n_a 0 5f
rdc_a_p v1p_a gp_a 100meg
rdc_a_n v1n_a gn_a 100meg
rsense_a_p outp_a xota_a.cms 100meg
rsense_a_n outn_a xota_a.cms 100meg
rvip_a vip_a drive 1k
rvin_a vin_a drive 1k
xint2_a vdda 0 v1p_a v1n_a sump_a sumn_a vcm_a ib2_a hi lo lo hi lo hi integ2
xcmp_a vdda 0 sump_a sumn_a lo hi q_a qb_a comparator

* integ1, p2 (ticks 17 to 23): CF1 on the summing node with CS1 and the CDAC
xbias_b vdda 0 hi lo vrefp vrefn vcm_b ibc_b ib1_b ib2_b bias
rccia_b ibc_b vdda 100k
xota_b vdda 0 gp_b gn_b outp_b outn_b vcm_b ib1_b lo hi hi lo lo hi integ1_ota
vinj_b_p v1p_b outp_b dc 0 ac 0.5
vinj_b_n v1n_b outn_b dc 0 ac 0.5 180
iinj_b_p 0 v1p_b dc 0 ac 0
iinj_b_n 0 v1n_b dc 0 ac 0 180
xcore_b vdda 0 vip_b vin_b vcm_b vcm_b vrefp vrefn vcm_b gp_b gn_b v1p_b v1n_b
+ lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo hi integ1_core
cw_gp_b gp_b 0 5f
cw_gn_b gn_b 0 5f
cw_v1p_b v1p_b 0 5f
cw_v1n_b v1n_b 0 5f
rdc_b_p v1p_b gp_b 100meg
rdc_b_n v1n_b gn_b 100meg
rsense_b_p outp_b xota_b.cms 100meg
rsense_b_n outn_b xota_b.cms 100meg
rvip_b vip_b drive 1k
rvin_b vin_b drive 1k
xint2_b vdda 0 v1p_b v1n_b sump_b sumn_b vcm_b ib2_b lo hi hi lo lo hi integ2
xcmp_b vdda 0 sump_b sumn_b lo hi q_b qb_b comparator

* integ1 common mode, p1, broken at the sense capacitors
xbias_c vdda 0 hi lo vrefp vrefn vcm_c ibc_c ib1_c ib2_c bias
rccia_c ibc_c vdda 100k
xota_c vdda 0 gp_c gn_c v1p_c v1n_c vcm_c ib1_c hi lo lo hi lo hi integ1_ota
vinj_c_p sensep_c v1p_c dc 0 ac 0.5
vinj_c_n sensen_c v1n_c dc 0 ac 0.5
iinj_c_p 0 sensep_c dc 0 ac 0
iinj_c_n 0 sensen_c dc 0 ac 0
csense_c_p sensep_c xota_c.cms 1f
csense_c_n sensen_c xota_c.cms 1f
rsense_c_p sensep_c xota_c.cms 100meg
rsense_c_n sensen_c xota_c.cms 100meg
xcore_c vdda 0 vip_c vin_c vcm_c vcm_c vrefp vrefn vcm_c gp_c gn_c v1p_c v1n_c
+ hi lo lo hi hi lo hi lo lo hi lo hi lo hi lo hi lo hi integ1_core
cw_gp_c gp_c 0 5f
cw_gn_c gn_c 0 5f
cw_v1p_c v1p_c 0 5f
cw_v1n_c v1n_c 0 5f
rdc_c_p v1p_c gp_c 100meg
rdc_c_n v1n_c gn_c 100meg
rvip_c vip_c drive 1k
rvin_c vin_c drive 1k
xint2_c vdda 0 v1p_c v1n_c sump_c sumn_c vcm_c ib2_c hi lo lo hi lo hi integ2
xcmp_c vdda 0 sump_c sumn_c lo hi q_c qb_c comparator

* integ1 in the gap after p1 (ticks 15 to 17): the loop closes through CF1 and CCDS, bottom plates floating
xbias_g vdda 0 hi lo vrefp vrefn vcm_g ibc_g ib1_g ib2_g bias
rccia_g ibc_g vdda 100k
xota_g vdda 0 gp_g gn_g outp_g outn_g vcm_g ib1_g lo hi lo hi lo hi integ1_ota
vinj_g_p v1p_g outp_g dc 0 ac 0.5
vinj_g_n v1n_g outn_g dc 0 ac 0.5 180
iinj_g_p 0 v1p_g dc 0 ac 0
iinj_g_n 0 v1n_g dc 0 ac 0 180
xcore_g vdda 0 vip_g vin_g vcm_g vcm_g vrefp vrefn vcm_g gp_g gn_g v1p_g v1n_g
+ lo hi lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi integ1_core
cw_gp_g gp_g 0 5f
cw_gn_g gn_g 0 5f
cw_v1p_g v1p_g 0 5f
cw_v1n_g v1n_g 0 5f
rdc_g_p v1p_g gp_g 100meg
rdc_g_n v1n_g gn_g 100meg
rsense_g_p outp_g xota_g.cms 100meg
rsense_g_n outn_g xota_g.cms 100meg
rvip_g vip_g drive 1k
rvin_g vin_g drive 1k
xint2_g vdda 0 v1p_g v1n_g sump_g sumn_g vcm_g ib2_g lo hi lo hi lo hi integ2
xcmp_g vdda 0 sump_g sumn_g lo hi q_g qb_g comparator
