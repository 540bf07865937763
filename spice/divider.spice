* ------------------------------------------------------------------------------
* divider.spice  output divider, compensation and discharge switch
* ------------------------------------------------------------------------------
* Typed out by spice/divider.tcl: change that script and run it again.

.subckt divider vdd vddl vss vout fb discharge

* discharge at VDD level
Xshift     vddl      vdd          vss      discharge  discharge_h  discharge_hb  level_shifter

* discharge stack
* The upper gate sits at VDD, so while off the lower device holds VDD less a
* threshold and the upper one the rest (7 V at 9.4 V out). The series resistor
* keeps the upper device from carrying a high current at a high drain voltage,
* a hot-carrier and snapback hazard: it peaks at about 0.5 mA and 4 V.
Xdis_limit vout      dis_drain    vss  sky130_fd_pr__res_high_po w=1.41 l=42.2  $ 10.0 kOhm
Xdis_top   dis_drain vdd          dis_mid  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.08 as=1.08 pd=5.08 ps=5.08  $ 60 pF to 3.6 V in 0.9 us
Xdis_bot   dis_mid   discharge_h  vss      vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.08 as=1.08 pd=5.08 ps=5.08  $ same size as the upper one

* string, 112 units of 16.1 kOhm, tap 15 units up
* Units are equal and drawn the same way round (r0 up), so the ratio is a count
* and follows neither the resistor corner nor temperature.
Xr112  vout       string_111 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr111  string_111 string_110 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr110  string_110 string_109 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr109  string_109 string_108 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr108  string_108 string_107 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr107  string_107 string_106 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr106  string_106 string_105 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr105  string_105 string_104 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr104  string_104 string_103 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr103  string_103 string_102 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr102  string_102 string_101 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr101  string_101 string_100 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr100  string_100 string_099 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr099  string_099 string_098 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr098  string_098 string_097 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr097  string_097 string_096 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr096  string_096 string_095 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr095  string_095 string_094 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr094  string_094 string_093 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr093  string_093 string_092 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr092  string_092 string_091 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr091  string_091 string_090 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr090  string_090 string_089 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr089  string_089 string_088 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr088  string_088 string_087 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr087  string_087 string_086 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr086  string_086 string_085 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr085  string_085 string_084 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr084  string_084 string_083 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr083  string_083 string_082 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr082  string_082 string_081 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr081  string_081 string_080 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr080  string_080 string_079 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr079  string_079 string_078 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr078  string_078 string_077 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr077  string_077 string_076 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr076  string_076 string_075 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr075  string_075 string_074 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr074  string_074 string_073 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr073  string_073 string_072 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr072  string_072 string_071 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr071  string_071 string_070 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr070  string_070 string_069 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr069  string_069 string_068 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr068  string_068 string_067 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr067  string_067 string_066 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr066  string_066 string_065 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr065  string_065 string_064 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr064  string_064 string_063 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr063  string_063 string_062 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr062  string_062 string_061 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr061  string_061 string_060 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr060  string_060 string_059 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr059  string_059 string_058 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr058  string_058 string_057 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr057  string_057 string_056 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr056  string_056 string_055 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr055  string_055 string_054 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr054  string_054 string_053 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr053  string_053 string_052 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr052  string_052 string_051 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr051  string_051 string_050 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr050  string_050 string_049 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr049  string_049 string_048 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr048  string_048 string_047 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr047  string_047 string_046 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr046  string_046 string_045 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr045  string_045 string_044 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr044  string_044 string_043 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr043  string_043 string_042 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr042  string_042 string_041 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr041  string_041 string_040 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr040  string_040 string_039 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr039  string_039 string_038 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr038  string_038 string_037 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr037  string_037 string_036 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr036  string_036 string_035 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr035  string_035 string_034 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr034  string_034 string_033 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr033  string_033 string_032 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr032  string_032 string_031 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr031  string_031 string_030 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr030  string_030 string_029 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr029  string_029 string_028 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr028  string_028 string_027 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr027  string_027 string_026 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr026  string_026 string_025 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr025  string_025 string_024 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr024  string_024 string_023 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr023  string_023 string_022 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr022  string_022 string_021 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr021  string_021 string_020 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr020  string_020 string_019 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr019  string_019 string_018 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr018  string_018 string_017 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr017  string_017 string_016 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr016  string_016 fb         vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr015  fb         string_014 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr014  string_014 string_013 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr013  string_013 string_012 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr012  string_012 string_011 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr011  string_011 string_010 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr010  string_010 string_009 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr009  string_009 string_008 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr008  string_008 string_007 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr007  string_007 string_006 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr006  string_006 string_005 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr005  string_005 string_004 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr004  string_004 string_003 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr003  string_003 string_002 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr002  string_002 string_001 vss  sky130_fd_pr__res_high_po w=0.69 l=33.0
Xr001  string_001 vss        vss  sky130_fd_pr__res_high_po w=0.69 l=33.0

* compensation
* Each MIM spans one segment (top plate up) and stays under 2.2 V at 9.4 V out.
* The values balance every capacitance of the drawn string as extracted:
* resistor bodies, plates, wiring and the comparator gate. Simulated as this
* schematic alone, without the wiring, the divider is overcompensated.
Xcomp1     string_039 fb         sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1  $ 666 fF, 24 units
Xcomp2     string_064 string_039 sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1  $ 820 fF, 25 units
Xcomp3     string_088 string_064 sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9  $ 972 fF, 24 units
Xcomp4     vout       string_088 sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1  $ 528 fF, 24 units
Xcomp_fb   fb         vss        sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ 490 fF

.ends divider
