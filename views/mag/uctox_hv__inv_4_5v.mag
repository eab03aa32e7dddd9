magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2028 2122
<< nwell >>
rect 0 303 768 852
<< pwell >>
rect 0 0 768 303
<< mvnmos >>
rect 94 107 194 217
rect 250 107 350 217
rect 406 107 506 217
rect 562 107 662 217
<< mvpmos >>
rect 94 391 194 751
rect 250 391 350 751
rect 406 391 506 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 250 217
rect 194 145 205 179
rect 239 145 250 179
rect 194 107 250 145
rect 350 179 406 217
rect 350 145 361 179
rect 395 145 406 179
rect 350 107 406 145
rect 506 179 562 217
rect 506 145 517 179
rect 551 145 562 179
rect 506 107 562 145
rect 662 179 719 217
rect 662 145 673 179
rect 707 145 719 179
rect 662 107 719 145
<< mvpdiff >>
rect 37 724 94 751
rect 37 690 49 724
rect 83 690 94 724
rect 37 656 94 690
rect 37 622 49 656
rect 83 622 94 656
rect 37 588 94 622
rect 37 554 49 588
rect 83 554 94 588
rect 37 520 94 554
rect 37 486 49 520
rect 83 486 94 520
rect 37 452 94 486
rect 37 418 49 452
rect 83 418 94 452
rect 37 391 94 418
rect 194 724 250 751
rect 194 690 205 724
rect 239 690 250 724
rect 194 656 250 690
rect 194 622 205 656
rect 239 622 250 656
rect 194 588 250 622
rect 194 554 205 588
rect 239 554 250 588
rect 194 520 250 554
rect 194 486 205 520
rect 239 486 250 520
rect 194 452 250 486
rect 194 418 205 452
rect 239 418 250 452
rect 194 391 250 418
rect 350 724 406 751
rect 350 690 361 724
rect 395 690 406 724
rect 350 656 406 690
rect 350 622 361 656
rect 395 622 406 656
rect 350 588 406 622
rect 350 554 361 588
rect 395 554 406 588
rect 350 520 406 554
rect 350 486 361 520
rect 395 486 406 520
rect 350 452 406 486
rect 350 418 361 452
rect 395 418 406 452
rect 350 391 406 418
rect 506 724 563 751
rect 506 690 517 724
rect 551 690 563 724
rect 506 656 563 690
rect 506 622 517 656
rect 551 622 563 656
rect 506 588 563 622
rect 506 554 517 588
rect 551 554 563 588
rect 506 520 563 554
rect 506 486 517 520
rect 551 486 563 520
rect 506 452 563 486
rect 506 418 517 452
rect 551 418 563 452
rect 506 391 563 418
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
rect 517 145 551 179
rect 673 145 707 179
<< mvpdiffc >>
rect 49 690 83 724
rect 49 622 83 656
rect 49 554 83 588
rect 49 486 83 520
rect 49 418 83 452
rect 205 690 239 724
rect 205 622 239 656
rect 205 554 239 588
rect 205 486 239 520
rect 205 418 239 452
rect 361 690 395 724
rect 361 622 395 656
rect 361 554 395 588
rect 361 486 395 520
rect 361 418 395 452
rect 517 690 551 724
rect 517 622 551 656
rect 517 554 551 588
rect 517 486 551 520
rect 517 418 551 452
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 94 299 194 391
rect 250 299 350 391
rect 406 299 506 391
rect 94 289 662 299
rect 94 255 127 289
rect 161 255 595 289
rect 629 255 662 289
rect 94 245 662 255
rect 94 217 194 245
rect 250 217 350 245
rect 406 217 506 245
rect 562 217 662 245
rect 94 81 194 107
rect 250 81 350 107
rect 406 81 506 107
rect 562 81 662 107
<< polycont >>
rect 127 255 161 289
rect 595 255 629 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 49 724 83 797
rect 49 656 83 690
rect 49 588 83 622
rect 49 520 83 554
rect 49 452 83 486
rect 49 402 83 418
rect 205 724 239 740
rect 205 656 239 690
rect 205 588 239 622
rect 205 520 239 554
rect 205 452 239 486
rect 205 350 239 418
rect 361 724 395 797
rect 361 656 395 690
rect 361 588 395 622
rect 361 520 395 554
rect 361 452 395 486
rect 361 402 395 418
rect 517 724 551 740
rect 517 656 551 690
rect 517 588 551 622
rect 517 520 551 554
rect 517 452 551 486
rect 127 289 161 350
rect 127 202 161 255
rect 49 179 83 195
rect 205 316 257 350
rect 205 276 239 316
rect 517 276 551 418
rect 205 242 551 276
rect 205 179 239 242
rect 49 17 83 145
rect 205 129 239 145
rect 361 179 395 195
rect 361 17 395 145
rect 517 179 551 242
rect 595 289 629 306
rect 595 202 629 255
rect 673 179 707 195
rect 517 129 551 145
rect 673 17 707 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 127 168 161 202
rect 595 168 629 202
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 831 768 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 0 766 768 797
rect 115 202 641 208
rect 115 168 127 202
rect 161 168 595 202
rect 629 168 641 202
rect 115 162 641 168
rect 0 17 768 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -48 768 -17
<< labels >>
flabel metal1 s 0 -48 768 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 768 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 768 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 768 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 223 316 257 350 0 FreeSans 54 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 756 70 768 303 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303 756 70 768 254
string MASKHINTS_NSDM 0 242 768 303 0 82 12 242 744 82 768 242 0 38 768 82
string MASKHINTS_PSDM 0 366 12 776 588 366 768 776 0 303 768 366
<< end >>
