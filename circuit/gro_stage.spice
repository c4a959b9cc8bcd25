* Gated ring stage

.subckt gro_stage vdd vss ina inb outa outb window windowb ring_rst

* Inverter A
* Main devices are about twenty times minimum width. With the floorplan's wire on the ring's nodes,
* three quarters of this width cost 2.2 ps at ss_cold_cap_bcs, and one and a half times cost 3 ps with
* switches of twice the main width.
* The window switches sit on the rail side, so their drains never load the output and the input device
* finds its source already at the rail. At four times the main width they give the stage its speed
* against the wire, and their gates load only window and windowb.
* Each inverter has its own switch nodes, so a closed ring shares no floating node between stages.
XSPA  pa   windowb vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=16
XMPA  outa ina     pa  vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMNA  outa ina     na  vss sg13_lv_nmos w=3.2u l=0.13u ng=4
XSNA  na   window  vss vss sg13_lv_nmos w=12.8u l=0.13u ng=16

* Inverter B
XSPB  pb   windowb vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=16
XMPB  outb inb     pb  vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMNB  outb inb     nb  vss sg13_lv_nmos w=3.2u l=0.13u ng=4
XSNB  nb   window  vss vss sg13_lv_nmos w=12.8u l=0.13u ng=16

* Cross-coupled keeper on the real rails
* Minimum devices, so the running ring barely fights them, yet a stage frozen mid-swing still regenerates to full levels.
* They also restore an output that a private switch node bumps when its main device turns on after the window has closed.
* A stage caught mid-swing shares its charge with the wide switch node behind the main device that is on. That
* can leave both outputs near mid-supply, and these keepers then take more than half a nanosecond to decide.
XKPA  outa outb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKNA  outa outb vss vss sg13_lv_nmos w=0.15u l=0.13u
XKPB  outb outa vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKNB  outb outa vss vss sg13_lv_nmos w=0.15u l=0.13u

* Start pattern reset
* Minimum width, which still overpowers the minimum keeper PMOS at every corner while the window is closed.
XRA   outa ring_rst vss vss sg13_lv_nmos w=0.15u l=0.13u
* Dummy on the other output, so both outputs carry the same load.
XRB   outb vss      vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends gro_stage
