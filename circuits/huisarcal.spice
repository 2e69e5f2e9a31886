* top level, included after cells
.subckt huisarcal VDD VSS VIN VREFP1 VREFN1 VCM CLK RST_N EN START CAL_REQ CAL_WARM CAL_AVG1 CAL_AVG0
+ MODE1 MODE0 TSP4 TSP3 TSP2 TSP1 TSP0 TSN4 TSN3 TSN2 TSN1 TSN0
+ D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DVALID CAL_DONE CAL_FAIL BUSY
+ TRP4 TRP3 TRP2 TRP1 TRP0 TRN4 TRN3 TRN2 TRN1 TRN0
XBIAS VDD VSS EN IB_CMP IB_OTAP IB_OTAN bias
XLAD VDD VSS VREFP1 VREFN1
+ TAPPB0 TAPPB1 TAPPB2 TAPPB3 TAPPB4 TAPPB5 TAPPB6 TAPPB7 TAPPB8 TAPPB9 TAPPB10 TAPPB11 TAPPB12 TAPPB13 TAPPB14 TAPPB15 TAPPB16 TAPPB17 TAPPB18 TAPPB19 TAPPB20 TAPPB21 TAPPB22 TAPPB23 TAPPB24 TAPPB25 TAPPB26 TAPPB27 TAPPB28 TAPPB29 TAPPB30 TAPPB31
+ TAPN0 TAPN1 TAPN2 TAPN3 TAPN4 TAPN5 TAPN6 TAPN7 TAPN8 TAPN9 TAPN10 TAPN11 TAPN12 TAPN13 TAPN14 TAPN15 TAPN16 TAPN17 TAPN18 TAPN19 TAPN20 TAPN21 TAPN22 TAPN23 TAPN24 TAPN25 TAPN26 TAPN27 TAPN28 TAPN29 TAPN30 TAPN31
+ VTP VTN VH0 VH1 VH2 VH3 trim_ladder
* followers: INN wired to OUT here (the feedback wire)
XOTAP VDD VSS IB_OTAP VTP VREFP2 VREFP2 ota_refp
XOTAN VDD VSS IB_OTAN VTN VREFN2 VREFN2 ota_refn
* fine-reference wire estimates
XCPP VREFP2 VSS cparasitic c=20f
XCPN VREFN2 VSS cparasitic c=20f
XDRV VDD VSS
+ SIN6 SP16 SP26 SN16 SN26 SIN5 SP15 SP25 SN15 SN25 SIN4 SP14 SP24 SN14 SN24
+ SIN3 SP13 SP23 SN13 SN23 SIN2 SP12 SP22 SN12 SN22 SIN1 SP11 SP21 SN11 SN21
+ SIN0 SP10 SP20 SH0 SH1 SH2 SH3 RST_TOP
+ IN6 INB6 P1B6 P2B6 N16 N26
+ IN5 INB5 P1B5 P2B5 N15 N25
+ IN4 INB4 P1B4 P2B4 N14 N24
+ IN3 INB3 P1B3 P2B3 N13 N23
+ IN2 INB2 P1B2 P2B2 N12 N22
+ IN1 INB1 P1B1 P2B1 N11 N21
+ IN0 INB0 P1B0 P2B0 H0B H1B H2B H3B RST RSTB
+ cdac_drv
XDAC VDD VSS VIN VREFP1 VREFN1 VREFP2 VREFN2 VCM VH0 VH1 VH2 VH3 TOP
+ IN6 INB6 P1B6 P2B6 N16 N26
+ IN5 INB5 P1B5 P2B5 N15 N25
+ IN4 INB4 P1B4 P2B4 N14 N24
+ IN3 INB3 P1B3 P2B3 N13 N23
+ IN2 INB2 P1B2 P2B2 N12 N22
+ IN1 INB1 P1B1 P2B1 N11 N21
+ IN0 INB0 P1B0 P2B0 H0B H1B H2B H3B RST RSTB
+ cdac
* top-plate wire estimate
XCPT TOP VSS cparasitic c=10f
XCMP VDD VSS TOP VCM STROBE IB_CMP COMP comparator

* controller, its d_cosim model huisarcal_ctrl_cosim is defined by the including deck
* vectors are MSB first as d_cosim maps them (rtl/cosim_ports.txt)
AIN [CLK RST_N EN START CAL_REQ CAL_WARM CAL_AVG1 CAL_AVG0 MODE1 MODE0 TSP4 TSP3 TSP2 TSP1 TSP0 TSN4 TSN3 TSN2 TSN1 TSN0 COMP]
+ [d_clk d_rst_n d_en d_start d_cal_req d_cal_warm d_avg1 d_avg0 d_mode1 d_mode0 d_tsp4 d_tsp3 d_tsp2 d_tsp1 d_tsp0
+ d_tsn4 d_tsn3 d_tsn2 d_tsn1 d_tsn0 d_comp] huisarcal_adcb
ACTL [d_clk d_rst_n d_en d_start d_cal_req d_cal_warm d_avg1 d_avg0 d_mode1 d_mode0 d_tsp4 d_tsp3 d_tsp2 d_tsp1 d_tsp0
+ d_tsn4 d_tsn3 d_tsn2 d_tsn1 d_tsn0 d_comp]
+ [d_sin6 d_sin5 d_sin4 d_sin3 d_sin2 d_sin1 d_sp16 d_sp15 d_sp14 d_sp13 d_sp12 d_sp11
+ d_sp26 d_sp25 d_sp24 d_sp23 d_sp22 d_sp21 d_sn16 d_sn15 d_sn14 d_sn13 d_sn12 d_sn11
+ d_sn26 d_sn25 d_sn24 d_sn23 d_sn22 d_sn21 d_sin0 d_sp10 d_sp20 d_sh0 d_sh1 d_sh2 d_sh3 d_rst_top d_strobe
+ d_tappb31 d_tappb30 d_tappb29 d_tappb28 d_tappb27 d_tappb26 d_tappb25 d_tappb24 d_tappb23 d_tappb22 d_tappb21 d_tappb20 d_tappb19 d_tappb18 d_tappb17 d_tappb16 d_tappb15 d_tappb14 d_tappb13 d_tappb12 d_tappb11 d_tappb10 d_tappb9 d_tappb8 d_tappb7 d_tappb6 d_tappb5 d_tappb4 d_tappb3 d_tappb2 d_tappb1 d_tappb0
+ d_tapn31 d_tapn30 d_tapn29 d_tapn28 d_tapn27 d_tapn26 d_tapn25 d_tapn24 d_tapn23 d_tapn22 d_tapn21 d_tapn20 d_tapn19 d_tapn18 d_tapn17 d_tapn16 d_tapn15 d_tapn14 d_tapn13 d_tapn12 d_tapn11 d_tapn10 d_tapn9 d_tapn8 d_tapn7 d_tapn6 d_tapn5 d_tapn4 d_tapn3 d_tapn2 d_tapn1 d_tapn0
+ d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_dvalid d_cal_done d_cal_fail d_busy
+ d_trp4 d_trp3 d_trp2 d_trp1 d_trp0 d_trn4 d_trn3 d_trn2 d_trn1 d_trn0] huisarcal_ctrl_cosim
AOUT [d_sin6 d_sin5 d_sin4 d_sin3 d_sin2 d_sin1 d_sp16 d_sp15 d_sp14 d_sp13 d_sp12 d_sp11
+ d_sp26 d_sp25 d_sp24 d_sp23 d_sp22 d_sp21 d_sn16 d_sn15 d_sn14 d_sn13 d_sn12 d_sn11
+ d_sn26 d_sn25 d_sn24 d_sn23 d_sn22 d_sn21 d_sin0 d_sp10 d_sp20 d_sh0 d_sh1 d_sh2 d_sh3 d_rst_top d_strobe
+ d_tappb31 d_tappb30 d_tappb29 d_tappb28 d_tappb27 d_tappb26 d_tappb25 d_tappb24 d_tappb23 d_tappb22 d_tappb21 d_tappb20 d_tappb19 d_tappb18 d_tappb17 d_tappb16 d_tappb15 d_tappb14 d_tappb13 d_tappb12 d_tappb11 d_tappb10 d_tappb9 d_tappb8 d_tappb7 d_tappb6 d_tappb5 d_tappb4 d_tappb3 d_tappb2 d_tappb1 d_tappb0
+ d_tapn31 d_tapn30 d_tapn29 d_tapn28 d_tapn27 d_tapn26 d_tapn25 d_tapn24 d_tapn23 d_tapn22 d_tapn21 d_tapn20 d_tapn19 d_tapn18 d_tapn17 d_tapn16 d_tapn15 d_tapn14 d_tapn13 d_tapn12 d_tapn11 d_tapn10 d_tapn9 d_tapn8 d_tapn7 d_tapn6 d_tapn5 d_tapn4 d_tapn3 d_tapn2 d_tapn1 d_tapn0
+ d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_dvalid d_cal_done d_cal_fail d_busy
+ d_trp4 d_trp3 d_trp2 d_trp1 d_trp0 d_trn4 d_trn3 d_trn2 d_trn1 d_trn0]
+ [SIN6 SIN5 SIN4 SIN3 SIN2 SIN1 SP16 SP15 SP14 SP13 SP12 SP11
+ SP26 SP25 SP24 SP23 SP22 SP21 SN16 SN15 SN14 SN13 SN12 SN11
+ SN26 SN25 SN24 SN23 SN22 SN21 SIN0 SP10 SP20 SH0 SH1 SH2 SH3 RST_TOP STROBE
+ TAPPB31 TAPPB30 TAPPB29 TAPPB28 TAPPB27 TAPPB26 TAPPB25 TAPPB24 TAPPB23 TAPPB22 TAPPB21 TAPPB20 TAPPB19 TAPPB18 TAPPB17 TAPPB16 TAPPB15 TAPPB14 TAPPB13 TAPPB12 TAPPB11 TAPPB10 TAPPB9 TAPPB8 TAPPB7 TAPPB6 TAPPB5 TAPPB4 TAPPB3 TAPPB2 TAPPB1 TAPPB0
+ TAPN31 TAPN30 TAPN29 TAPN28 TAPN27 TAPN26 TAPN25 TAPN24 TAPN23 TAPN22 TAPN21 TAPN20 TAPN19 TAPN18 TAPN17 TAPN16 TAPN15 TAPN14 TAPN13 TAPN12 TAPN11 TAPN10 TAPN9 TAPN8 TAPN7 TAPN6 TAPN5 TAPN4 TAPN3 TAPN2 TAPN1 TAPN0
+ D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DVALID CAL_DONE CAL_FAIL BUSY
+ TRP4 TRP3 TRP2 TRP1 TRP0 TRN4 TRN3 TRN2 TRN1 TRN0] huisarcal_dacb
.model huisarcal_adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model huisarcal_dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends huisarcal
