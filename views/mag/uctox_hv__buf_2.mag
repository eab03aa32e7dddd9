magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1932 2122
<< nwell >>
rect 0 303 672 852
<< pwell >>
rect 0 0 672 303
<< mvnmos >>
rect 94 107 194 191
rect 259 107 359 217
rect 415 107 515 217
<< mvpmos >>
rect 94 519 194 751
rect 259 521 359 751
rect 415 521 515 751
<< mvndiff >>
rect 209 191 259 217
rect 37 166 94 191
rect 37 132 49 166
rect 83 132 94 166
rect 37 107 94 132
rect 194 166 259 191
rect 194 132 205 166
rect 239 132 259 166
rect 194 107 259 132
rect 359 179 415 217
rect 359 145 370 179
rect 404 145 415 179
rect 359 107 415 145
rect 515 179 572 217
rect 515 145 526 179
rect 560 145 572 179
rect 515 107 572 145
<< mvpdiff >>
rect 37 720 94 751
rect 37 686 49 720
rect 83 686 94 720
rect 37 652 94 686
rect 37 618 49 652
rect 83 618 94 652
rect 37 584 94 618
rect 37 550 49 584
rect 83 550 94 584
rect 37 519 94 550
rect 194 721 259 751
rect 194 687 205 721
rect 239 687 259 721
rect 194 653 259 687
rect 194 619 205 653
rect 239 619 259 653
rect 194 585 259 619
rect 194 551 205 585
rect 239 551 259 585
rect 194 521 259 551
rect 359 721 415 751
rect 359 687 370 721
rect 404 687 415 721
rect 359 653 415 687
rect 359 619 370 653
rect 404 619 415 653
rect 359 585 415 619
rect 359 551 370 585
rect 404 551 415 585
rect 359 521 415 551
rect 515 721 572 751
rect 515 687 526 721
rect 560 687 572 721
rect 515 653 572 687
rect 515 619 526 653
rect 560 619 572 653
rect 515 585 572 619
rect 515 551 526 585
rect 560 551 572 585
rect 515 521 572 551
rect 194 519 244 521
<< mvndiffc >>
rect 49 132 83 166
rect 205 132 239 166
rect 370 145 404 179
rect 526 145 560 179
<< mvpdiffc >>
rect 49 686 83 720
rect 49 618 83 652
rect 49 550 83 584
rect 205 687 239 721
rect 205 619 239 653
rect 205 551 239 585
rect 370 687 404 721
rect 370 619 404 653
rect 370 551 404 585
rect 526 687 560 721
rect 526 619 560 653
rect 526 551 560 585
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 94 289 194 519
rect 94 255 127 289
rect 161 255 194 289
rect 94 191 194 255
rect 259 299 359 521
rect 415 299 515 521
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 259 217 359 245
rect 415 217 515 245
rect 94 81 194 107
rect 259 81 359 107
rect 415 81 515 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 49 720 83 736
rect 49 652 83 686
rect 49 584 83 618
rect 49 424 83 550
rect 205 721 239 797
rect 205 653 239 687
rect 205 585 239 619
rect 205 535 239 551
rect 370 721 404 737
rect 370 653 404 687
rect 370 585 404 619
rect 49 390 326 424
rect 49 166 83 390
rect 127 289 161 350
rect 127 239 161 255
rect 292 289 326 390
rect 292 239 326 255
rect 370 350 404 551
rect 526 721 560 797
rect 526 653 560 687
rect 526 585 560 619
rect 526 535 560 551
rect 370 242 449 350
rect 49 116 83 132
rect 205 166 239 182
rect 205 17 239 132
rect 370 179 404 242
rect 370 129 404 145
rect 526 179 560 195
rect 526 17 560 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
<< metal1 >>
rect 0 831 672 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 0 766 672 797
rect 0 17 672 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -48 672 -17
<< labels >>
flabel metal1 s 0 -48 672 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 672 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 672 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 672 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 415 242 449 350 0 FreeSans 54 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 672 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 609 70 672 303 0 0 672 70
string MASKHINTS_HVNTM 0 254 672 303 0 228 172 254 609 70 672 254
string MASKHINTS_NSDM 0 242 672 303 0 216 184 242 0 82 12 216 597 82 672 242 0 38 672 82
string MASKHINTS_PSDM 0 494 12 776 597 496 672 776 269 494 672 496 0 303 672 494
<< end >>
