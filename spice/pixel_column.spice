.subckt pixel_column col pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10
+ pix11 pix12 pix13 pix14 pix15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel9 sel10 sel11 sel12 sel13 sel14 sel15 byp0 byp1 byp2 byp3 byp4 byp5 byp6
+ byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15 vss

* PIXELS
Xpixel0 col pix0 sel0 byp0 vss pixel
Xpixel1 col pix1 sel1 byp1 vss pixel
Xpixel2 col pix2 sel2 byp2 vss pixel
Xpixel3 col pix3 sel3 byp3 vss pixel
Xpixel4 col pix4 sel4 byp4 vss pixel
Xpixel5 col pix5 sel5 byp5 vss pixel
Xpixel6 col pix6 sel6 byp6 vss pixel
Xpixel7 col pix7 sel7 byp7 vss pixel
Xpixel8 col pix8 sel8 byp8 vss pixel
Xpixel9 col pix9 sel9 byp9 vss pixel
Xpixel10 col pix10 sel10 byp10 vss pixel
Xpixel11 col pix11 sel11 byp11 vss pixel
Xpixel12 col pix12 sel12 byp12 vss pixel
Xpixel13 col pix13 sel13 byp13 vss pixel
Xpixel14 col pix14 sel14 byp14 vss pixel
Xpixel15 col pix15 sel15 byp15 vss pixel

* COLUMN BUS
* Sixteen pixels at a 20 um pitch give a 320 um bus. At about 0.2 fF/um for a
* lower-metal line between neighbours this is 64 fF.
XCbus col vss cparasitic c=64f
.ends pixel_column
