* lulsar_adc: converter top level
*
* The SAR logic runs as the d_cosim model lulsar_sar_logic, which the deck
* defines because the library path depends on the checkout. Its vectors put
* the first node of each list in the most significant bit:
*   in  {RST_N, OUTN, OUTP, CLK}
*   out {DRDY, DOUT[9:0], DACN[8:0], DACP[8:0], COMPCLK, SAMPLE}
.subckt lulsar_adc VDD VSS VREF VINP VINN CLK RST_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* sampling switches
XSWP VDD VSS VINP TOPP SAMPLE_BUF lulsar_bootstrap
XSWN VDD VSS VINN TOPN SAMPLE_BUF lulsar_bootstrap

* capacitor arrays and their drivers
XDACP TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD lulsar_cdac
XDACN TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND lulsar_cdac
XDRVP VDD VREF VSS CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD lulsar_dac_driver
XDRVN VDD VREF VSS CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND lulsar_dac_driver

* comparator
XCMP VDD VSS TOPP TOPN COMPCLK_BUF OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lulsar_comparator

* input cells at the logic boundary
XICLK CLK_BUF CLK VDD VSS sg13g2_buf_1
XIRST RST_BUF RST_N VDD VSS sg13g2_buf_1
XIOUTP OUTP_BUF OUTP VDD VSS sg13g2_buf_1
XIOUTN OUTN_BUF OUTN VDD VSS sg13g2_buf_1

* SAR logic and its bridges
AIN [RST_BUF OUTN_BUF OUTP_BUF CLK_BUF] [RST_D OUTN_D OUTP_D CLK_D] lulsar_to_logic
ALOGIC [RST_D OUTN_D OUTP_D CLK_D]
+ [DRDY_D DOUT_D9 DOUT_D8 DOUT_D7 DOUT_D6 DOUT_D5 DOUT_D4 DOUT_D3 DOUT_D2 DOUT_D1 DOUT_D0
+  DACN_D8 DACN_D7 DACN_D6 DACN_D5 DACN_D4 DACN_D3 DACN_D2 DACN_D1 DACN_D0
+  DACP_D8 DACP_D7 DACP_D6 DACP_D5 DACP_D4 DACP_D3 DACP_D2 DACP_D1 DACP_D0
+  COMPCLK_D SAMPLE_D] lulsar_sar_logic
AOUT [DRDY_D DOUT_D9 DOUT_D8 DOUT_D7 DOUT_D6 DOUT_D5 DOUT_D4 DOUT_D3 DOUT_D2 DOUT_D1 DOUT_D0
+  DACN_D8 DACN_D7 DACN_D6 DACN_D5 DACN_D4 DACN_D3 DACN_D2 DACN_D1 DACN_D0
+  DACP_D8 DACP_D7 DACP_D6 DACP_D5 DACP_D4 DACP_D3 DACP_D2 DACP_D1 DACP_D0
+  COMPCLK_D SAMPLE_D]
+ [DRDY_L DOUT_L9 DOUT_L8 DOUT_L7 DOUT_L6 DOUT_L5 DOUT_L4 DOUT_L3 DOUT_L2 DOUT_L1 DOUT_L0
+  DACN_L8 DACN_L7 DACN_L6 DACN_L5 DACN_L4 DACN_L3 DACN_L2 DACN_L1 DACN_L0
+  DACP_L8 DACP_L7 DACP_L6 DACP_L5 DACP_L4 DACP_L3 DACP_L2 DACP_L1 DACP_L0
+  COMPCLK_L SAMPLE_L] lulsar_from_logic

* Give the bridges the edges of a small gate, so that every analog block is
* driven through a kit cell and never by the bridge itself.
.model lulsar_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model lulsar_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* clock and sample buffers
XOCMP COMPCLK_BUF COMPCLK_L VDD VSS sg13g2_buf_2
XOSMP SAMPLE_BUF SAMPLE_L VDD VSS sg13g2_buf_2

* DAC controls, inverted because a driver input low grounds its plate
XOP8 CP8 DACP_L8 VDD VSS sg13g2_inv_1
XOP7 CP7 DACP_L7 VDD VSS sg13g2_inv_1
XOP6 CP6 DACP_L6 VDD VSS sg13g2_inv_1
XOP5 CP5 DACP_L5 VDD VSS sg13g2_inv_1
XOP4 CP4 DACP_L4 VDD VSS sg13g2_inv_1
XOP3 CP3 DACP_L3 VDD VSS sg13g2_inv_1
XOP2 CP2 DACP_L2 VDD VSS sg13g2_inv_1
XOP1 CP1 DACP_L1 VDD VSS sg13g2_inv_1
XOP0 CP0 DACP_L0 VDD VSS sg13g2_inv_1
XON8 CN8 DACN_L8 VDD VSS sg13g2_inv_1
XON7 CN7 DACN_L7 VDD VSS sg13g2_inv_1
XON6 CN6 DACN_L6 VDD VSS sg13g2_inv_1
XON5 CN5 DACN_L5 VDD VSS sg13g2_inv_1
XON4 CN4 DACN_L4 VDD VSS sg13g2_inv_1
XON3 CN3 DACN_L3 VDD VSS sg13g2_inv_1
XON2 CN2 DACN_L2 VDD VSS sg13g2_inv_1
XON1 CN1 DACN_L1 VDD VSS sg13g2_inv_1
XON0 CN0 DACN_L0 VDD VSS sg13g2_inv_1

* output buffers
XODR DRDY DRDY_L VDD VSS sg13g2_buf_1
XOD9 DOUT9 DOUT_L9 VDD VSS sg13g2_buf_1
XOD8 DOUT8 DOUT_L8 VDD VSS sg13g2_buf_1
XOD7 DOUT7 DOUT_L7 VDD VSS sg13g2_buf_1
XOD6 DOUT6 DOUT_L6 VDD VSS sg13g2_buf_1
XOD5 DOUT5 DOUT_L5 VDD VSS sg13g2_buf_1
XOD4 DOUT4 DOUT_L4 VDD VSS sg13g2_buf_1
XOD3 DOUT3 DOUT_L3 VDD VSS sg13g2_buf_1
XOD2 DOUT2 DOUT_L2 VDD VSS sg13g2_buf_1
XOD1 DOUT1 DOUT_L1 VDD VSS sg13g2_buf_1
XOD0 DOUT0 DOUT_L0 VDD VSS sg13g2_buf_1

* wiring loads, estimates
XWCMP COMPCLK_BUF VSS cparasitic c=10f
XWSMP SAMPLE_BUF VSS cparasitic c=20f
XWCLK CLK_BUF VSS cparasitic c=5f
XWOP OUTP VSS cparasitic c=3f
XWON OUTN VSS cparasitic c=3f
.ends lulsar_adc
