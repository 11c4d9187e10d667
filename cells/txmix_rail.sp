* txmix rail: negative charge pump, current feed and shunt regulator for VNEG
.subckt txmix_rail VDD VSS VNEG VMID IREF IPTAT

* bias, 10 uA sunk by the bias cell
xbiasdiode IREF IREF VDD VDD sg13_lv_pmos w=4u l=2u
xstarvefeed starven IREF VDD VDD sg13_lv_pmos w=8u l=2u ; 20 uA
xstarvediode starven starven VSS VSS sg13_lv_nmos w=4u l=2u
* PTAT reference for the feed, 16.5 uA sunk by the bias cell
xptatdiode IPTAT IPTAT VDD VDD sg13_lv_pmos w=6.6u l=2u
* quiet copy of IREF for the feed and the amplifier
* The ring's sources kick IREF by about 7 mV, which moved the feed by some 7 %.
xquietfilter IREF quiet VSS rppd w=1u l=92u ; about 25 kohm
xquietcap quiet VDD cap_cmim w=26u l=26u ; 1 pF, 6 MHz corner

* current-starved ring, about 15 MHz
* Each stage charges about 0.3 pF with 20 uA, so the period follows IREF.
* The edges here are slow and only the buffers sharpen them. The last stage
* has the smaller capacitor: all three nodes start low and rise together when
* IREF comes up, and with equal stages they can follow the ring's unstable
* balance point, so the start would hang on numerical noise. On ring3 it also
* brings the clock's duty from 0.47 to 0.48, which lowers the pump tone at the
* clock frequency; on ring1 it made the duty 0.46.
xsource1 up1 IREF VDD VDD sg13_lv_pmos w=8u l=2u
xpull1 ring1 ring3 up1 VDD sg13_lv_pmos w=2u l=0.5u
xpush1 ring1 ring3 down1 VSS sg13_lv_nmos w=1u l=0.5u
xsink1 down1 starven VSS VSS sg13_lv_nmos w=4u l=2u
xtime1 ring1 VSS cap_cmim w=14.5u l=14.5u
xsource2 up2 IREF VDD VDD sg13_lv_pmos w=8u l=2u
xpull2 ring2 ring1 up2 VDD sg13_lv_pmos w=2u l=0.5u
xpush2 ring2 ring1 down2 VSS sg13_lv_nmos w=1u l=0.5u
xsink2 down2 starven VSS VSS sg13_lv_nmos w=4u l=2u
xtime2 ring2 VSS cap_cmim w=14.5u l=14.5u
xsource3 up3 IREF VDD VDD sg13_lv_pmos w=8u l=2u
xpull3 ring3 ring2 up3 VDD sg13_lv_pmos w=2u l=0.5u
xpush3 ring3 ring2 down3 VSS sg13_lv_nmos w=1u l=0.5u
xsink3 down3 starven VSS VSS sg13_lv_nmos w=4u l=2u
xtime3 ring3 VSS cap_cmim w=12u l=12u ; smaller, breaks the symmetry at start

* clock buffers
* Small first stage, so the slow ring edge costs little crossover current.
xsharpp sharp ring3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsharpn sharp ring3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xprep pre sharp VDD VDD sg13_lv_pmos w=3u l=0.13u
xpren pre sharp VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xprebp preb pre VDD VDD sg13_lv_pmos w=3u l=0.13u
xprebn preb pre VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* drivers, strong pull-down and weak pull-up
* A falling clock turns its plate's PMOS switch partner on at once. On the rising
* clock the plate stalls a little above VSS while its PMOS switch takes the droop
* charge, and that stall, set by pull-up against switch, is what the gate pair
* B to A sees beyond one clock swing.
xclkp clk preb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 ; weak, low stall at ff_hot
xclkn clk preb VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xclkbp clkb pre VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
xclkbn clkb pre VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4

* flying capacitors, PMOS with the gate as bottom plate
* They always hold about VDD from gate to well, so they stay inverted. The
* well swings with the clock and its junction loads only the driver.
* At half the clock of the first cut they are four times as large, so P droops
* less per phase and the pump costs about half the timepoints.
xflya clk A clk clk sg13_lv_pmos w=1680u l=5u ng=168
xflyb clkb B clkb clkb sg13_lv_pmos w=1680u l=5u ng=168

* cross-coupled switches
* The PMOS well sits at VSS, the NMOS well at P, and A and B each swing between
* VSS and P, so a gate pair sees about one clock swing, plus the stall of the
* rising plate above VSS.
xswitchpa A B VSS VSS sg13_lv_pmos w=80u l=0.13u ng=16 ; wide, holds the rising plate near VSS
xswitchpb B A VSS VSS sg13_lv_pmos w=80u l=0.13u ng=16
xswitchna A B P P sg13_lv_nmos w=10u l=0.13u ng=2
xswitchnb B A P P sg13_lv_nmos w=10u l=0.13u ng=2
xpumpwell P VDD VSS isolbox w=40u l=20u

* reservoir at P
xreservoir P VSS cap_cmim w=36u l=36u

* current feed from VNEG into P, 21 times 24 uA
* A mirror referred to P passes the pump ripple to VNEG only through its output
* conductance, where a resistor from P would pass all of it. The cascode keeps
* the gate of xfeed within the oxide limit when P nears -VDD.
* The load follows the bias cell's currents. The buffer's fixed sinks are
* constant-gm and the bleed's base current at full bleed is PTAT, so the feed
* sums a copy of each.
xfeedsource feedtop quiet VDD VDD sg13_lv_pmos w=3u l=2u ; 7.5 uA constant-gm
xfeedptat feedtop IPTAT VDD VDD sg13_lv_pmos w=6.6u l=2u ; 16.5 uA PTAT
xfeedcascode feedgate VSS feedtop feedtop sg13_lv_pmos w=4u l=0.5u
xfeeddiode feedgate feedgate P P sg13_lv_nmos w=4u l=2u
xfeed VNEG feedgate P P sg13_lv_nmos w=84u l=2u ng=21 ; long, for less gm per uA
* The drain overlap of xfeed pulls its gate off P by some 6 % of the pump ripple,
* which modulated the feed by about 80 uA. The bootstrap holds the gate on P.
xbootstrap feedgate P cap_cmim w=37u l=37u

* set point, VNEG = -VMID R2/R1 with R1 = 2 R2
* Like rhigh units, so the ratio holds over temperature and corner. 0.1 uA
* from VMID moves it about 2 mV.
xr1a VMID rdiv VSS rhigh w=0.5u l=676u
xr1b rdiv sense VSS rhigh w=0.5u l=676u
xr2 sense VNEG VSS rhigh w=0.5u l=676u
* compensated divider
* The amplifier's input and the resistors' ends add about 0.13 pF from sense to
* AC ground, so C2 is twice C1 plus that, which keeps the ratio from VNEG 2/3 at
* every frequency. Any charge that start-up leaves on C2 decays with R2 C2, since
* the loop holds sense, and the input's gate capacitance changes while the pair
* is driven hard, so the caps are kept small: with 2.7 pF the error took 5 us to
* leave, the slow tail of start-up in the whole IP.
xc1 VMID sense cap_cmim w=11.6u l=11.6u ; 0.2 pF
xc2 sense VNEG cap_cmim w=21u l=21u ; 0.66 pF, R2 C2 is 1.3 us

* error amplifier, 10 uA tail
* The NMOS load sits on VNEG, so the pair keeps its room with both gates near VSS.
* The pair's well is on its tail. With the well on VDD, sense dipping 50 mV below
* VSS on a load step put 1.37 V from gate to well at ff_hot. The narrow pair's
* V_SG still keeps xinsense saturated when hot and fast.
xtail tail quiet VDD VDD sg13_lv_pmos w=4u l=2u
* Long devices for gain, since at L = 1 um the loop left 12 mV of load regulation.
* Narrow, for little gate charge on sense.
xinsense gate sense tail tail sg13_lv_pmos w=4u l=4u
xinref mirror VSS tail tail sg13_lv_pmos w=4u l=4u
xloadref mirror mirror VNEG VNEG sg13_lv_nmos w=8u l=8u ng=2
xloadsense gate mirror VNEG VNEG sg13_lv_nmos w=8u l=8u ng=2
* dominant pole at the shunt gate
xcomp gate VSS cap_cmim w=22.6u l=22.6u ; 0.75 pF for the narrower pair's gm

* shunt from VSS, takes the feed current that the load leaves
xshunt VSS gate VNEG VNEG sg13_lv_nmos w=60u l=0.5u ng=12 ; wide, so its gate stays low
xshuntwell VNEG VDD VSS isolbox w=30u l=20u

* hold capacitor at VNEG
xhold VNEG VSS cap_cmim w=80u l=80u
.ends txmix_rail
