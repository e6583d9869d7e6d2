* Bench channel, 552 mm of 50 ohm FR-4 stripline, written by python3 -m kabdq.channel_fit

* 80 lossless segments of 45.85 ps with a loss lump in the middle of each.
* rel=10 stops a line from forcing a breakpoint at every delayed slope.
.subckt channel near far
tline0 near 0 n0 0 z0=51.43 td=22.93p rel=10
xlump1 n0 m1 channel_lump
tline1 m1 0 n1 0 z0=51.43 td=45.85p rel=10
xlump2 n1 m2 channel_lump
tline2 m2 0 n2 0 z0=51.43 td=45.85p rel=10
xlump3 n2 m3 channel_lump
tline3 m3 0 n3 0 z0=51.43 td=45.85p rel=10
xlump4 n3 m4 channel_lump
tline4 m4 0 n4 0 z0=51.43 td=45.85p rel=10
xlump5 n4 m5 channel_lump
tline5 m5 0 n5 0 z0=51.43 td=45.85p rel=10
xlump6 n5 m6 channel_lump
tline6 m6 0 n6 0 z0=51.43 td=45.85p rel=10
xlump7 n6 m7 channel_lump
tline7 m7 0 n7 0 z0=51.43 td=45.85p rel=10
xlump8 n7 m8 channel_lump
tline8 m8 0 n8 0 z0=51.43 td=45.85p rel=10
xlump9 n8 m9 channel_lump
tline9 m9 0 n9 0 z0=51.43 td=45.85p rel=10
xlump10 n9 m10 channel_lump
tline10 m10 0 n10 0 z0=51.43 td=45.85p rel=10
xlump11 n10 m11 channel_lump
tline11 m11 0 n11 0 z0=51.43 td=45.85p rel=10
xlump12 n11 m12 channel_lump
tline12 m12 0 n12 0 z0=51.43 td=45.85p rel=10
xlump13 n12 m13 channel_lump
tline13 m13 0 n13 0 z0=51.43 td=45.85p rel=10
xlump14 n13 m14 channel_lump
tline14 m14 0 n14 0 z0=51.43 td=45.85p rel=10
xlump15 n14 m15 channel_lump
tline15 m15 0 n15 0 z0=51.43 td=45.85p rel=10
xlump16 n15 m16 channel_lump
tline16 m16 0 n16 0 z0=51.43 td=45.85p rel=10
xlump17 n16 m17 channel_lump
tline17 m17 0 n17 0 z0=51.43 td=45.85p rel=10
xlump18 n17 m18 channel_lump
tline18 m18 0 n18 0 z0=51.43 td=45.85p rel=10
xlump19 n18 m19 channel_lump
tline19 m19 0 n19 0 z0=51.43 td=45.85p rel=10
xlump20 n19 m20 channel_lump
tline20 m20 0 n20 0 z0=51.43 td=45.85p rel=10
xlump21 n20 m21 channel_lump
tline21 m21 0 n21 0 z0=51.43 td=45.85p rel=10
xlump22 n21 m22 channel_lump
tline22 m22 0 n22 0 z0=51.43 td=45.85p rel=10
xlump23 n22 m23 channel_lump
tline23 m23 0 n23 0 z0=51.43 td=45.85p rel=10
xlump24 n23 m24 channel_lump
tline24 m24 0 n24 0 z0=51.43 td=45.85p rel=10
xlump25 n24 m25 channel_lump
tline25 m25 0 n25 0 z0=51.43 td=45.85p rel=10
xlump26 n25 m26 channel_lump
tline26 m26 0 n26 0 z0=51.43 td=45.85p rel=10
xlump27 n26 m27 channel_lump
tline27 m27 0 n27 0 z0=51.43 td=45.85p rel=10
xlump28 n27 m28 channel_lump
tline28 m28 0 n28 0 z0=51.43 td=45.85p rel=10
xlump29 n28 m29 channel_lump
tline29 m29 0 n29 0 z0=51.43 td=45.85p rel=10
xlump30 n29 m30 channel_lump
tline30 m30 0 n30 0 z0=51.43 td=45.85p rel=10
xlump31 n30 m31 channel_lump
tline31 m31 0 n31 0 z0=51.43 td=45.85p rel=10
xlump32 n31 m32 channel_lump
tline32 m32 0 n32 0 z0=51.43 td=45.85p rel=10
xlump33 n32 m33 channel_lump
tline33 m33 0 n33 0 z0=51.43 td=45.85p rel=10
xlump34 n33 m34 channel_lump
tline34 m34 0 n34 0 z0=51.43 td=45.85p rel=10
xlump35 n34 m35 channel_lump
tline35 m35 0 n35 0 z0=51.43 td=45.85p rel=10
xlump36 n35 m36 channel_lump
tline36 m36 0 n36 0 z0=51.43 td=45.85p rel=10
xlump37 n36 m37 channel_lump
tline37 m37 0 n37 0 z0=51.43 td=45.85p rel=10
xlump38 n37 m38 channel_lump
tline38 m38 0 n38 0 z0=51.43 td=45.85p rel=10
xlump39 n38 m39 channel_lump
tline39 m39 0 n39 0 z0=51.43 td=45.85p rel=10
xlump40 n39 m40 channel_lump
tline40 m40 0 n40 0 z0=51.43 td=45.85p rel=10
xlump41 n40 m41 channel_lump
tline41 m41 0 n41 0 z0=51.43 td=45.85p rel=10
xlump42 n41 m42 channel_lump
tline42 m42 0 n42 0 z0=51.43 td=45.85p rel=10
xlump43 n42 m43 channel_lump
tline43 m43 0 n43 0 z0=51.43 td=45.85p rel=10
xlump44 n43 m44 channel_lump
tline44 m44 0 n44 0 z0=51.43 td=45.85p rel=10
xlump45 n44 m45 channel_lump
tline45 m45 0 n45 0 z0=51.43 td=45.85p rel=10
xlump46 n45 m46 channel_lump
tline46 m46 0 n46 0 z0=51.43 td=45.85p rel=10
xlump47 n46 m47 channel_lump
tline47 m47 0 n47 0 z0=51.43 td=45.85p rel=10
xlump48 n47 m48 channel_lump
tline48 m48 0 n48 0 z0=51.43 td=45.85p rel=10
xlump49 n48 m49 channel_lump
tline49 m49 0 n49 0 z0=51.43 td=45.85p rel=10
xlump50 n49 m50 channel_lump
tline50 m50 0 n50 0 z0=51.43 td=45.85p rel=10
xlump51 n50 m51 channel_lump
tline51 m51 0 n51 0 z0=51.43 td=45.85p rel=10
xlump52 n51 m52 channel_lump
tline52 m52 0 n52 0 z0=51.43 td=45.85p rel=10
xlump53 n52 m53 channel_lump
tline53 m53 0 n53 0 z0=51.43 td=45.85p rel=10
xlump54 n53 m54 channel_lump
tline54 m54 0 n54 0 z0=51.43 td=45.85p rel=10
xlump55 n54 m55 channel_lump
tline55 m55 0 n55 0 z0=51.43 td=45.85p rel=10
xlump56 n55 m56 channel_lump
tline56 m56 0 n56 0 z0=51.43 td=45.85p rel=10
xlump57 n56 m57 channel_lump
tline57 m57 0 n57 0 z0=51.43 td=45.85p rel=10
xlump58 n57 m58 channel_lump
tline58 m58 0 n58 0 z0=51.43 td=45.85p rel=10
xlump59 n58 m59 channel_lump
tline59 m59 0 n59 0 z0=51.43 td=45.85p rel=10
xlump60 n59 m60 channel_lump
tline60 m60 0 n60 0 z0=51.43 td=45.85p rel=10
xlump61 n60 m61 channel_lump
tline61 m61 0 n61 0 z0=51.43 td=45.85p rel=10
xlump62 n61 m62 channel_lump
tline62 m62 0 n62 0 z0=51.43 td=45.85p rel=10
xlump63 n62 m63 channel_lump
tline63 m63 0 n63 0 z0=51.43 td=45.85p rel=10
xlump64 n63 m64 channel_lump
tline64 m64 0 n64 0 z0=51.43 td=45.85p rel=10
xlump65 n64 m65 channel_lump
tline65 m65 0 n65 0 z0=51.43 td=45.85p rel=10
xlump66 n65 m66 channel_lump
tline66 m66 0 n66 0 z0=51.43 td=45.85p rel=10
xlump67 n66 m67 channel_lump
tline67 m67 0 n67 0 z0=51.43 td=45.85p rel=10
xlump68 n67 m68 channel_lump
tline68 m68 0 n68 0 z0=51.43 td=45.85p rel=10
xlump69 n68 m69 channel_lump
tline69 m69 0 n69 0 z0=51.43 td=45.85p rel=10
xlump70 n69 m70 channel_lump
tline70 m70 0 n70 0 z0=51.43 td=45.85p rel=10
xlump71 n70 m71 channel_lump
tline71 m71 0 n71 0 z0=51.43 td=45.85p rel=10
xlump72 n71 m72 channel_lump
tline72 m72 0 n72 0 z0=51.43 td=45.85p rel=10
xlump73 n72 m73 channel_lump
tline73 m73 0 n73 0 z0=51.43 td=45.85p rel=10
xlump74 n73 m74 channel_lump
tline74 m74 0 n74 0 z0=51.43 td=45.85p rel=10
xlump75 n74 m75 channel_lump
tline75 m75 0 n75 0 z0=51.43 td=45.85p rel=10
xlump76 n75 m76 channel_lump
tline76 m76 0 n76 0 z0=51.43 td=45.85p rel=10
xlump77 n76 m77 channel_lump
tline77 m77 0 n77 0 z0=51.43 td=45.85p rel=10
xlump78 n77 m78 channel_lump
tline78 m78 0 n78 0 z0=51.43 td=45.85p rel=10
xlump79 n78 m79 channel_lump
tline79 m79 0 n79 0 z0=51.43 td=45.85p rel=10
xlump80 n79 m80 channel_lump
tline80 m80 0 far 0 z0=51.43 td=22.93p rel=10
.ends channel

* 1/80 of the loss
.subckt channel_lump a b
* DC resistance and skin cells from 30 MHz to 15 GHz
rdc a c0 75.35m
rskin1 c0 c1 36.18m
lskin1 c0 c1 191.9p
rskin2 c1 c2 207.6m
lskin2 c1 c2 139.4p
rskin3 c2 c3 491.5m
lskin3 c2 c3 41.61p
rskin4 c3 b 2.677
lskin4 c3 b 28.41p

* Debye branches from 1 MHz to 10 GHz
* The 100 GHz branch is a plain capacitor in the band, so it sits in the lines' capacitance.
rdebye1 b d1 4.604meg
cdebye1 d1 0 34.57f
rdebye2 b d2 460.4k
cdebye2 d2 0 34.57f
rdebye3 b d3 46.04k
cdebye3 d3 0 34.57f
rdebye4 b d4 4.604k
cdebye4 d4 0 34.57f
rdebye5 b d5 460.4
cdebye5 d5 0 34.57f
.ends channel_lump
