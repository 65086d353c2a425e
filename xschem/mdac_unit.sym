v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_unit.sym   one DAC unit drawn as an array slice
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -260 60 -260 {}
L 4 -60 0 60 0 {}
L 4 -60 -260 -60 0 {}
L 4 60 -260 60 0 {}
L 3 -60 -240 60 -240 {dash=4}
L 3 -60 -220 60 -220 {dash=4}
L 3 -60 -200 60 -200 {dash=4}
L 3 -60 -180 60 -180 {dash=4}
L 3 -60 -160 60 -160 {dash=4}
L 3 -60 -140 60 -140 {dash=4}
L 3 -60 -120 60 -120 {dash=4}
L 3 -60 -100 60 -100 {dash=4}
L 3 -60 -80 60 -80 {dash=4}
L 3 -60 -60 60 -60 {dash=4}
L 3 -60 -40 60 -40 {dash=4}
L 4 -20 0 -20 20 {}
L 4 20 0 20 20 {}
B 5 -62.5 -242.5 -57.5 -237.5 {name=vdd dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vss dir=inout}
B 5 -62.5 -222.5 -57.5 -217.5 {name=sump dir=inout}
B 5 -62.5 -202.5 -57.5 -197.5 {name=sumn dir=inout}
B 5 -62.5 -182.5 -57.5 -177.5 {name=shp dir=inout}
B 5 -62.5 -162.5 -57.5 -157.5 {name=shn dir=inout}
B 5 -62.5 -142.5 -57.5 -137.5 {name=bgp dir=in}
B 5 -62.5 -122.5 -57.5 -117.5 {name=bgn dir=in}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vrp dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vrn dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=amp dir=in}
B 5 -22.5 17.5 -17.5 22.5 {name=q dir=in}
B 5 17.5 17.5 22.5 22.5 {name=qb dir=in}
T {vdd} -54 -252 0 0 0.12 0.12 {}
T {sump} -54 -232 0 0 0.12 0.12 {}
T {sumn} -54 -212 0 0 0.12 0.12 {}
T {shp} -54 -192 0 0 0.12 0.12 {}
T {shn} -54 -172 0 0 0.12 0.12 {}
T {bgp} -54 -152 0 0 0.12 0.12 {}
T {bgn} -54 -132 0 0 0.12 0.12 {}
T {vrp} -54 -112 0 0 0.12 0.12 {}
T {vrn} -54 -92 0 0 0.12 0.12 {}
T {amp} -54 -72 0 0 0.12 0.12 {}
T {vss} -54 -52 0 0 0.12 0.12 {}
T {q} -30 -14 0 0 0.12 0.12 {}
T {qb} 12 -14 0 0 0.12 0.12 {}
T {@symname} -54 -32 0 0 0.12 0.12 {}
T {@name} -20 -280 0 0 0.2 0.2 {}
