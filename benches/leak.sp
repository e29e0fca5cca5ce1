SRAM128X32 POWER-DOWN LEAKAGE THROUGH THE HEADER
* ------------------------------------------------------------------------------
* leak.sp        periphery leakage in power-down
* ------------------------------------------------------------------------------

.include ../build/seq/sram_seq.spice
.include ../build/seq/sram_iso.spice
.include ../cells/colslice.spice
.include ../cells/rowdec.spice
.include ../cells/sram128x32.spice

.param tclk_ns=10
.param wire_scale=1

* ==== Array loads =============================================================
* Estimates until the array is drawn. The 64 cells on a bitline pair are folded
* into one access device a side and a stored level, with nf=32 so the fingers
* keep the cell's width. Their gate is the closed wordline. Half of the cells
* hold a 0 towards each bitline, as in the checkerboard. Their leakage from
* VDDA can lift a floating bitline above the collapsed rail, which is why the
* access devices are modelled at all.
.subckt bl_array64 BL BLB VDDA VSS
XM1 BL  VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=3.8976 pd=22.72 ps=45.44
XM2 BL  VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=3.8976 pd=22.72 ps=45.44
XM3 BLB VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=3.8976 pd=22.72 ps=45.44
XM4 BLB VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=3.8976 pd=22.72 ps=45.44
* wire, 154 um of metal 2 at an estimated 0.18 fF/um
CW1 BL  VSS {28f*wire_scale}
CW2 BLB VSS {28f*wire_scale}
.ends bl_array64

* Wordline: 128 access gates (51.2 fF) and 205 um of strapped poly (estimate).
* The wordline clamps hold it at VSS, so the wire resistance is left out.
.subckt wl_array64 WL VSS
CW WL VSS {51.2f+73.8f*wire_scale}
.ends wl_array64

* ==== Supplies ================================================================
* The supply nodes are not named vdd or vdda. On a subcircuit call as long as
* the one below, ngspice split a node named after a parameter from its
* devices, which left the sequencer unpowered.
vvdd  vdd_rail  0 {vdd}
vvdda vdda_rail 0 {vdda}

* ==== Inputs ==================================================================
* The clock runs three cycles under reset and then stops low. PD stays high,
* so the sequencer never leaves the parked state after reset.
vclk  clk_src 0 pulse(0 {vdd} {tclk_ns/2*1e-9} 70p 70p {tclk_ns/2*1e-9-70e-12} {tclk_ns*1e-9} 3)
vrst  rst_src 0 pwl(0 0 {2.5*tclk_ns*1e-9} 0 {2.5*tclk_ns*1e-9+70e-12} {vdd})
vpd   pd_src  0 {vdd}
vlow  low     0 0
rclk  clk_src CLK   300
rrst  rst_src RST_N 300
rpd   pd_src  PD    300

* address, control and data held low through their drivers
rce   low CE   300
rwe   low WE   300
ra0   low A0   300
ra1   low A1   300
ra2   low A2   300
ra3   low A3   300
ra4   low A4   300
ra5   low A5   300
ra6   low A6   300
rd0   low D0   300
rd1   low D1   300
rd2   low D2   300
rd3   low D3   300
rd4   low D4   300
rd5   low D5   300
rd6   low D6   300
rd7   low D7   300
rd8   low D8   300
rd9   low D9   300
rd10  low D10  300
rd11  low D11  300
rd12  low D12  300
rd13  low D13  300
rd14  low D14  300
rd15  low D15  300
rd16  low D16  300
rd17  low D17  300
rd18  low D18  300
rd19  low D19  300
rd20  low D20  300
rd21  low D21  300
rd22  low D22  300
rd23  low D23  300
rd24  low D24  300
rd25  low D25  300
rd26  low D26  300
rd27  low D27  300
rd28  low D28  300
rd29  low D29  300
rd30  low D30  300
rd31  low D31  300

* ==== Device under test =======================================================
xdut CLK CE WE A0 A1 A2 A3 A4 A5 A6 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21
+ Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 PD RST_N READY WL0 WL1 WL2 WL3 WL4
+ WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20
+ WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35
+ WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50
+ WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 BL0 BLB0 BL1
+ BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 BL16 BLB16
+ BL17 BLB17 BL18 BLB18 BL19 BLB19 BL20 BLB20 BL21 BLB21 BL22 BLB22 BL23 BLB23
+ BL24 BLB24 BL25 BLB25 BL26 BLB26 BL27 BLB27 BL28 BLB28 BL29 BLB29 BL30 BLB30
+ BL31 BLB31 BL32 BLB32 BL33 BLB33 BL34 BLB34 BL35 BLB35 BL36 BLB36 BL37 BLB37
+ BL38 BLB38 BL39 BLB39 BL40 BLB40 BL41 BLB41 BL42 BLB42 BL43 BLB43 BL44 BLB44
+ BL45 BLB45 BL46 BLB46 BL47 BLB47 BL48 BLB48 BL49 BLB49 BL50 BLB50 BL51 BLB51
+ BL52 BLB52 BL53 BLB53 BL54 BLB54 BL55 BLB55 BL56 BLB56 BL57 BLB57 BL58 BLB58
+ BL59 BLB59 BL60 BLB60 BL61 BLB61 BL62 BLB62 BL63 BLB63 vdd_rail 0 sram128x32

* ==== Loads ===================================================================
* outputs, 20 fF of wire and the next gate each (estimate)
cq0     Q0     0 20f
cq1     Q1     0 20f
cq2     Q2     0 20f
cq3     Q3     0 20f
cq4     Q4     0 20f
cq5     Q5     0 20f
cq6     Q6     0 20f
cq7     Q7     0 20f
cq8     Q8     0 20f
cq9     Q9     0 20f
cq10    Q10    0 20f
cq11    Q11    0 20f
cq12    Q12    0 20f
cq13    Q13    0 20f
cq14    Q14    0 20f
cq15    Q15    0 20f
cq16    Q16    0 20f
cq17    Q17    0 20f
cq18    Q18    0 20f
cq19    Q19    0 20f
cq20    Q20    0 20f
cq21    Q21    0 20f
cq22    Q22    0 20f
cq23    Q23    0 20f
cq24    Q24    0 20f
cq25    Q25    0 20f
cq26    Q26    0 20f
cq27    Q27    0 20f
cq28    Q28    0 20f
cq29    Q29    0 20f
cq30    Q30    0 20f
cq31    Q31    0 20f
cready  READY  0 20f

xwl0   WL0   0 wl_array64
xwl1   WL1   0 wl_array64
xwl2   WL2   0 wl_array64
xwl3   WL3   0 wl_array64
xwl4   WL4   0 wl_array64
xwl5   WL5   0 wl_array64
xwl6   WL6   0 wl_array64
xwl7   WL7   0 wl_array64
xwl8   WL8   0 wl_array64
xwl9   WL9   0 wl_array64
xwl10  WL10  0 wl_array64
xwl11  WL11  0 wl_array64
xwl12  WL12  0 wl_array64
xwl13  WL13  0 wl_array64
xwl14  WL14  0 wl_array64
xwl15  WL15  0 wl_array64
xwl16  WL16  0 wl_array64
xwl17  WL17  0 wl_array64
xwl18  WL18  0 wl_array64
xwl19  WL19  0 wl_array64
xwl20  WL20  0 wl_array64
xwl21  WL21  0 wl_array64
xwl22  WL22  0 wl_array64
xwl23  WL23  0 wl_array64
xwl24  WL24  0 wl_array64
xwl25  WL25  0 wl_array64
xwl26  WL26  0 wl_array64
xwl27  WL27  0 wl_array64
xwl28  WL28  0 wl_array64
xwl29  WL29  0 wl_array64
xwl30  WL30  0 wl_array64
xwl31  WL31  0 wl_array64
xwl32  WL32  0 wl_array64
xwl33  WL33  0 wl_array64
xwl34  WL34  0 wl_array64
xwl35  WL35  0 wl_array64
xwl36  WL36  0 wl_array64
xwl37  WL37  0 wl_array64
xwl38  WL38  0 wl_array64
xwl39  WL39  0 wl_array64
xwl40  WL40  0 wl_array64
xwl41  WL41  0 wl_array64
xwl42  WL42  0 wl_array64
xwl43  WL43  0 wl_array64
xwl44  WL44  0 wl_array64
xwl45  WL45  0 wl_array64
xwl46  WL46  0 wl_array64
xwl47  WL47  0 wl_array64
xwl48  WL48  0 wl_array64
xwl49  WL49  0 wl_array64
xwl50  WL50  0 wl_array64
xwl51  WL51  0 wl_array64
xwl52  WL52  0 wl_array64
xwl53  WL53  0 wl_array64
xwl54  WL54  0 wl_array64
xwl55  WL55  0 wl_array64
xwl56  WL56  0 wl_array64
xwl57  WL57  0 wl_array64
xwl58  WL58  0 wl_array64
xwl59  WL59  0 wl_array64
xwl60  WL60  0 wl_array64
xwl61  WL61  0 wl_array64
xwl62  WL62  0 wl_array64
xwl63  WL63  0 wl_array64

xbl0   BL0   BLB0   vdda_rail 0 bl_array64
xbl1   BL1   BLB1   vdda_rail 0 bl_array64
xbl2   BL2   BLB2   vdda_rail 0 bl_array64
xbl3   BL3   BLB3   vdda_rail 0 bl_array64
xbl4   BL4   BLB4   vdda_rail 0 bl_array64
xbl5   BL5   BLB5   vdda_rail 0 bl_array64
xbl6   BL6   BLB6   vdda_rail 0 bl_array64
xbl7   BL7   BLB7   vdda_rail 0 bl_array64
xbl8   BL8   BLB8   vdda_rail 0 bl_array64
xbl9   BL9   BLB9   vdda_rail 0 bl_array64
xbl10  BL10  BLB10  vdda_rail 0 bl_array64
xbl11  BL11  BLB11  vdda_rail 0 bl_array64
xbl12  BL12  BLB12  vdda_rail 0 bl_array64
xbl13  BL13  BLB13  vdda_rail 0 bl_array64
xbl14  BL14  BLB14  vdda_rail 0 bl_array64
xbl15  BL15  BLB15  vdda_rail 0 bl_array64
xbl16  BL16  BLB16  vdda_rail 0 bl_array64
xbl17  BL17  BLB17  vdda_rail 0 bl_array64
xbl18  BL18  BLB18  vdda_rail 0 bl_array64
xbl19  BL19  BLB19  vdda_rail 0 bl_array64
xbl20  BL20  BLB20  vdda_rail 0 bl_array64
xbl21  BL21  BLB21  vdda_rail 0 bl_array64
xbl22  BL22  BLB22  vdda_rail 0 bl_array64
xbl23  BL23  BLB23  vdda_rail 0 bl_array64
xbl24  BL24  BLB24  vdda_rail 0 bl_array64
xbl25  BL25  BLB25  vdda_rail 0 bl_array64
xbl26  BL26  BLB26  vdda_rail 0 bl_array64
xbl27  BL27  BLB27  vdda_rail 0 bl_array64
xbl28  BL28  BLB28  vdda_rail 0 bl_array64
xbl29  BL29  BLB29  vdda_rail 0 bl_array64
xbl30  BL30  BLB30  vdda_rail 0 bl_array64
xbl31  BL31  BLB31  vdda_rail 0 bl_array64
xbl32  BL32  BLB32  vdda_rail 0 bl_array64
xbl33  BL33  BLB33  vdda_rail 0 bl_array64
xbl34  BL34  BLB34  vdda_rail 0 bl_array64
xbl35  BL35  BLB35  vdda_rail 0 bl_array64
xbl36  BL36  BLB36  vdda_rail 0 bl_array64
xbl37  BL37  BLB37  vdda_rail 0 bl_array64
xbl38  BL38  BLB38  vdda_rail 0 bl_array64
xbl39  BL39  BLB39  vdda_rail 0 bl_array64
xbl40  BL40  BLB40  vdda_rail 0 bl_array64
xbl41  BL41  BLB41  vdda_rail 0 bl_array64
xbl42  BL42  BLB42  vdda_rail 0 bl_array64
xbl43  BL43  BLB43  vdda_rail 0 bl_array64
xbl44  BL44  BLB44  vdda_rail 0 bl_array64
xbl45  BL45  BLB45  vdda_rail 0 bl_array64
xbl46  BL46  BLB46  vdda_rail 0 bl_array64
xbl47  BL47  BLB47  vdda_rail 0 bl_array64
xbl48  BL48  BLB48  vdda_rail 0 bl_array64
xbl49  BL49  BLB49  vdda_rail 0 bl_array64
xbl50  BL50  BLB50  vdda_rail 0 bl_array64
xbl51  BL51  BLB51  vdda_rail 0 bl_array64
xbl52  BL52  BLB52  vdda_rail 0 bl_array64
xbl53  BL53  BLB53  vdda_rail 0 bl_array64
xbl54  BL54  BLB54  vdda_rail 0 bl_array64
xbl55  BL55  BLB55  vdda_rail 0 bl_array64
xbl56  BL56  BLB56  vdda_rail 0 bl_array64
xbl57  BL57  BLB57  vdda_rail 0 bl_array64
xbl58  BL58  BLB58  vdda_rail 0 bl_array64
xbl59  BL59  BLB59  vdda_rail 0 bl_array64
xbl60  BL60  BLB60  vdda_rail 0 bl_array64
xbl61  BL61  BLB61  vdda_rail 0 bl_array64
xbl62  BL62  BLB62  vdda_rail 0 bl_array64
xbl63  BL63  BLB63  vdda_rail 0 bl_array64

* ==== Initial state ===========================================================
* The periphery rail and the bitlines start collapsed, which is the state
* with the most voltage across the header.
.ic v(xdut.vddp)=0
.ic v(BL0)=0 v(BLB0)=0
.ic v(BL1)=0 v(BLB1)=0
.ic v(BL2)=0 v(BLB2)=0
.ic v(BL3)=0 v(BLB3)=0
.ic v(BL4)=0 v(BLB4)=0
.ic v(BL5)=0 v(BLB5)=0
.ic v(BL6)=0 v(BLB6)=0
.ic v(BL7)=0 v(BLB7)=0
.ic v(BL8)=0 v(BLB8)=0
.ic v(BL9)=0 v(BLB9)=0
.ic v(BL10)=0 v(BLB10)=0
.ic v(BL11)=0 v(BLB11)=0
.ic v(BL12)=0 v(BLB12)=0
.ic v(BL13)=0 v(BLB13)=0
.ic v(BL14)=0 v(BLB14)=0
.ic v(BL15)=0 v(BLB15)=0
.ic v(BL16)=0 v(BLB16)=0
.ic v(BL17)=0 v(BLB17)=0
.ic v(BL18)=0 v(BLB18)=0
.ic v(BL19)=0 v(BLB19)=0
.ic v(BL20)=0 v(BLB20)=0
.ic v(BL21)=0 v(BLB21)=0
.ic v(BL22)=0 v(BLB22)=0
.ic v(BL23)=0 v(BLB23)=0
.ic v(BL24)=0 v(BLB24)=0
.ic v(BL25)=0 v(BLB25)=0
.ic v(BL26)=0 v(BLB26)=0
.ic v(BL27)=0 v(BLB27)=0
.ic v(BL28)=0 v(BLB28)=0
.ic v(BL29)=0 v(BLB29)=0
.ic v(BL30)=0 v(BLB30)=0
.ic v(BL31)=0 v(BLB31)=0
.ic v(BL32)=0 v(BLB32)=0
.ic v(BL33)=0 v(BLB33)=0
.ic v(BL34)=0 v(BLB34)=0
.ic v(BL35)=0 v(BLB35)=0
.ic v(BL36)=0 v(BLB36)=0
.ic v(BL37)=0 v(BLB37)=0
.ic v(BL38)=0 v(BLB38)=0
.ic v(BL39)=0 v(BLB39)=0
.ic v(BL40)=0 v(BLB40)=0
.ic v(BL41)=0 v(BLB41)=0
.ic v(BL42)=0 v(BLB42)=0
.ic v(BL43)=0 v(BLB43)=0
.ic v(BL44)=0 v(BLB44)=0
.ic v(BL45)=0 v(BLB45)=0
.ic v(BL46)=0 v(BLB46)=0
.ic v(BL47)=0 v(BLB47)=0
.ic v(BL48)=0 v(BLB48)=0
.ic v(BL49)=0 v(BLB49)=0
.ic v(BL50)=0 v(BLB50)=0
.ic v(BL51)=0 v(BLB51)=0
.ic v(BL52)=0 v(BLB52)=0
.ic v(BL53)=0 v(BLB53)=0
.ic v(BL54)=0 v(BLB54)=0
.ic v(BL55)=0 v(BLB55)=0
.ic v(BL56)=0 v(BLB56)=0
.ic v(BL57)=0 v(BLB57)=0
.ic v(BL58)=0 v(BLB58)=0
.ic v(BL59)=0 v(BLB59)=0
.ic v(BL60)=0 v(BLB60)=0
.ic v(BL61)=0 v(BLB61)=0
.ic v(BL62)=0 v(BLB62)=0
.ic v(BL63)=0 v(BLB63)=0

* ==== Analysis ================================================================
* The clock edges need a fine step, and the rest is quiet, so the step is
* left to grow up to 20 ns.
.save i(vvdd) v(xdut.vddp)
.tran 50p 5u 0 20n

* The IP's VDD pin also feeds the sequencer, the isolation bits and the
* header's gate drivers, so the figure is the header current plus their
* leakage, an upper bound on the header alone.
.control
run
meas tran i_early avg i(vvdd) from=3u to=4u
meas tran i_late  avg i(vvdd) from=4u to=5u
meas tran vddp_end find v(xdut.vddp) at=5u
if i_late < 0
  let i_header_ua = -i_late * 1e6
  let drift_pct = 100 * abs(i_late - i_early) / abs(i_late)
  echo "i_header_ua = $&i_header_ua"
  echo "vddp_v = $&vddp_end"
  echo "i_header_drift_pct = $&drift_pct"
end
.endc

.end
