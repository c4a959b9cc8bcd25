* TDC window, arbiter and flags

.subckt tdc_front vdd vss outp outn clk_int ring_rst window windowb sign done

* Start and stop steps
* The start step rises at the first core edge and opens the window. The stop step rises at the second and
* releases the replica, which closes the window a time T0 later.
* Each series pair is split into two halves of opposite order, so outp and outn see the same delay.
* The start pull-ups only hold startb between conversions, so they are small to keep drain load off the start edge.
XPS0A startb outp  su1 vdd sg13_lv_pmos w=0.3u l=0.13u
XPS0B su1    outn  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPS0C startb outn  su2 vdd sg13_lv_pmos w=0.3u l=0.13u
XPS0D su2    outp  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPS0E startb clk_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNS0A startb outp  sd  vss sg13_lv_nmos w=1.0u l=0.13u
XNS0B startb outn  sd  vss sg13_lv_nmos w=1.0u l=0.13u
XNS0C sd     clk_int vss vss sg13_lv_nmos w=1.0u l=0.13u
XPT0A stopb  outp  vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XPT0B stopb  outn  vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XNT0A stopb  outp  td1 vss sg13_lv_nmos w=1.0u l=0.13u
XNT0B td1    outn  vss vss sg13_lv_nmos w=1.0u l=0.13u
XNT0C stopb  outn  td2 vss sg13_lv_nmos w=1.0u l=0.13u
XNT0D td2    outp  vss vss sg13_lv_nmos w=1.0u l=0.13u

* Start buffers
XPSTA1 start1 startb vdd vdd sg13_lv_pmos w=3u l=0.13u
XNSTA1 start1 startb vss vss sg13_lv_nmos w=2u l=0.13u
XPSTA2 start2 start1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
XNSTA2 start2 start1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XPSTA3 start3 start2 vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=4
XNSTA3 start3 start2 vss vss sg13_lv_nmos w=9u l=0.13u ng=4
XPSTA4 start4 start3 vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=4
XNSTA4 start4 start3 vss vss sg13_lv_nmos w=9u l=0.13u ng=4

* Stop buffers
* An eighth of the last two start buffers, because they drive an eighth of the switch driver.
XPSTO1 stop1 stopb vdd vdd sg13_lv_pmos w=1.7u l=0.13u
XNSTO1 stop1 stopb vss vss sg13_lv_nmos w=1.12u l=0.13u
XPSTO2 stop2 stop1 vdd vdd sg13_lv_pmos w=1.7u l=0.13u
XNSTO2 stop2 stop1 vss vss sg13_lv_nmos w=1.12u l=0.13u
XPCK   clkb  clk_int vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNCK   clkb  clk_int vss vss sg13_lv_nmos w=0.3u l=0.13u

* Replica switch driver
* An eighth of the ring's switch driver with an eighth of its wire, driving one stage in place of eight,
* so the replica's switches see the ring's own edge at every corner.
* The clock takes the place of the ring driver's stop inputs, so the replica closes when the clock falls.
XRPWB1 rwindowb stop1   vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
XRPWB2 rwindowb clk_int vdd  vdd sg13_lv_pmos w=1.9u l=0.13u
XRNWB1 rwindowb stop1   rwbd vss sg13_lv_nmos w=1.5u l=0.13u
XRNWB2 rwbd     clk_int vss  vss sg13_lv_nmos w=1.5u l=0.13u
XRPW2  rwpu     clkb    vdd  vdd sg13_lv_pmos w=3u l=0.13u
XRPW1  rwindow  stop2   rwpu vdd sg13_lv_pmos w=3u l=0.13u
XRNW1  rwindow  stop2   vss  vss sg13_lv_nmos w=1u l=0.13u
XRNW2  rwindow  clkb    vss  vss sg13_lv_nmos w=1u l=0.13u
* Wire estimates, an eighth of the ring's
Crwindow  rwindow  vss 4.75f
Crwindowb rwindowb vss 4.75f

* Replica start and delay stages
* The replica stage is held like ring stage 0 after reset, with its input already across, so it
* starts as late after its switches close as the ring does. Two ring-like stages follow.
Xreplica vdd vss vss vdd ra rb rwindow rwindowb ring_rst gro_stage
Xdelay1  vdd vss ra rb d1a d1b vdd vss vss gro_stage
Xdelay2  vdd vss d1a d1b d2a d2b vdd vss vss gro_stage
* Wire estimates as on the ring's nodes, so T0 follows the ring's stage
Cwra  ra  vss 3.6f
Cwrb  rb  vss 3.6f
Cwd1a d1a vss 3.6f
Cwd1b d1b vss 3.6f
Cwd2a d2a vss 3.6f
Cwd2b d2b vss 3.6f

* Tap buffer loads
XPLRA tlra ra  vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNLRA tlra ra  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPLRB tlrb rb  vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNLRB tlrb rb  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL1A tl1a d1a vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNL1A tl1a d1a vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL1B tl1b d1b vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNL1B tl1b d1b vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL2A tl2a d2a vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNL2A tl2a d2a vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL2B tl2b d2b vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNL2B tl2b d2b vss vss sg13_lv_nmos w=0.15u l=0.13u

* Centring load
* Gate load on the first delay stage adds a fraction of a stage to T0 that follows the ring over the
* corners. Its width centres the offset left after the logic removes its four whole phases. Each micron
* of PMOS on both sides adds about 0.15 step, so change it only with tdc_zero in view.
XPTR1A trim1a d1a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XNTR1A trim1a d1a vss vss sg13_lv_nmos w=1.6u l=0.13u
XPTR1B trim1b d1b vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XNTR1B trim1b d1b vss vss sg13_lv_nmos w=1.6u l=0.13u

* Closing inverters
* As wide as the last start buffers, to drive the wide closing devices below.
XPC1 closeb d2a vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=2
XNC1 closeb d2a vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XPC2 close  d2b vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=2
XNC2 close  d2b vss vss sg13_lv_nmos w=9u l=0.13u ng=2

* Switch drivers
* windowb leads window by one inverter when the window opens. When it closes, both are driven at once.
* The closing devices are twice the width a balanced driver would have. A slow closing edge slows the
* ring before the window is half closed, most at ss_cold, and the replica copies only the opening edge,
* so the closing edge is made fast enough that this loss varies little over the corners.
XPWB1 windowb start3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XPWB2 windowb closeb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10
XNWB1 windowb start3 wbd vss sg13_lv_nmos w=12u l=0.13u ng=4
XNWB2 wbd     closeb vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* The start device is placed next to window, so wpu already sits at vdd when the window opens.
XPW2  wpu     close  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPW1  window  start4 wpu vdd sg13_lv_pmos w=24u l=0.13u ng=6
XNW1  window  start4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XNW2  window  close  vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* Done delay
* The delay starts when windowb has risen after the closing inverters fired, so a window closed by the
* falling clock alone never raises done. One ring-like stage with a gate load on each side then raises
* done about 0.43 ns after the window closed at the slow corners and 0.19 ns at the fast ones.
XPG1 gob  windowb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XPG2 gob  close   vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XNG1 gob  windowb gos vss sg13_lv_nmos w=2u l=0.13u
XNG2 gos  close   vss vss sg13_lv_nmos w=2u l=0.13u
XPG3 go   gob     vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XNG3 go   gob     vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
Xdone vdd vss go gob dna dnb vdd vss vss done_stage
XPLDA tlda dna vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XNLDA tlda dna vss vss sg13_lv_nmos w=1.67u l=0.13u
XPLDB tldb dnb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XNLDB tldb dnb vss vss sg13_lv_nmos w=1.67u l=0.13u

* Mutex latch
XPM1 mp outp vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XPM2 mp mn   vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNM1 mp mn   ms1 vss sg13_lv_nmos w=0.6u l=0.13u
XNM2 ms1 outp vss vss sg13_lv_nmos w=0.6u l=0.13u
XPM3 mn outn vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XPM4 mn mp   vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNM3 mn mp   ms2 vss sg13_lv_nmos w=0.6u l=0.13u
XNM4 ms2 outn vss vss sg13_lv_nmos w=0.6u l=0.13u

* Metastability filter
* The second filter only loads the latch evenly.
XPF1 firstp mp mn  vdd sg13_lv_pmos w=0.45u l=0.13u
XNF1 firstp mp vss vss sg13_lv_nmos w=0.3u l=0.13u
XPF2 firstn mn mp  vdd sg13_lv_pmos w=0.45u l=0.13u
XNF2 firstn mn vss vss sg13_lv_nmos w=0.3u l=0.13u

* Sign hold latch
* Its series nodes are named apart from su1 and su2 of the start gate. Sharing them would pull startb up through
* the latch and make the start edge depend on which core fired first.
XPS1 sh1  ring_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPS2 signq signqb  sh1 vdd sg13_lv_pmos w=0.6u l=0.13u
XNS1 signq ring_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XNS2 signq signqb  vss vss sg13_lv_nmos w=0.3u l=0.13u
XPS3 sh2  firstp   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPS4 signqb signq  sh2 vdd sg13_lv_pmos w=0.6u l=0.13u
XNS3 signqb firstp vss vss sg13_lv_nmos w=0.3u l=0.13u
XNS4 signqb signq  vss vss sg13_lv_nmos w=0.3u l=0.13u
XPSO sign signqb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNSO sign signqb vss vss sg13_lv_nmos w=0.74u l=0.13u

* Done hold latch
XPD1 du1  ring_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPD2 doneq doneqb  du1 vdd sg13_lv_pmos w=0.6u l=0.13u
XND1 doneq ring_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XND2 doneq doneqb  vss vss sg13_lv_nmos w=0.3u l=0.13u
XPD3 du2  dnb      vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPD4 doneqb doneq  du2 vdd sg13_lv_pmos w=0.6u l=0.13u
XND3 doneqb dnb    vss vss sg13_lv_nmos w=0.3u l=0.13u
XND4 doneqb doneq  vss vss sg13_lv_nmos w=0.3u l=0.13u
XPDO done doneqb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNDO done doneqb vss vss sg13_lv_nmos w=0.74u l=0.13u

.ends tdc_front

* Done delay stage
* The ring stage with switches of twice the main width, kept for done's delay only, so that done
* keeps its timing against the window when the ring's stage changes.
.subckt done_stage vdd vss ina inb outa outb window windowb ring_rst

* Inverter A
XSPA  pa   windowb vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
XMPA  outa ina     pa  vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMNA  outa ina     na  vss sg13_lv_nmos w=3.2u l=0.13u ng=4
XSNA  na   window  vss vss sg13_lv_nmos w=6.4u l=0.13u ng=8

* Inverter B
XSPB  pb   windowb vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
XMPB  outb inb     pb  vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMNB  outb inb     nb  vss sg13_lv_nmos w=3.2u l=0.13u ng=4
XSNB  nb   window  vss vss sg13_lv_nmos w=6.4u l=0.13u ng=8

* Cross-coupled keeper
XKPA  outa outb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKNA  outa outb vss vss sg13_lv_nmos w=0.15u l=0.13u
XKPB  outb outa vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKNB  outb outa vss vss sg13_lv_nmos w=0.15u l=0.13u

* Reset device and its dummy
XRA   outa ring_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XRB   outb vss      vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends done_stage
