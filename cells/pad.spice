* bond pad
.subckt pad rf_in pad vss
* 240 fF: 80 um pad stacked down to Metal1, 6400 um^2 at 35 aF/um^2 to substrate plus fringe; 50 fF: wire to the balun
xpad_metal rf_in vss cparasitic c=240f
xwire_metal rf_in pad Rparasitic r=0.5
xwire_ground pad vss cparasitic c=50f
.ends pad
