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
rect 94 421 194 751
rect 250 421 350 751
rect 406 421 506 751
rect 562 421 662 751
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
rect 37 739 94 751
rect 37 705 49 739
rect 83 705 94 739
rect 37 671 94 705
rect 37 637 49 671
rect 83 637 94 671
rect 37 603 94 637
rect 37 569 49 603
rect 83 569 94 603
rect 37 535 94 569
rect 37 501 49 535
rect 83 501 94 535
rect 37 467 94 501
rect 37 433 49 467
rect 83 433 94 467
rect 37 421 94 433
rect 194 739 250 751
rect 194 705 205 739
rect 239 705 250 739
rect 194 671 250 705
rect 194 637 205 671
rect 239 637 250 671
rect 194 603 250 637
rect 194 569 205 603
rect 239 569 250 603
rect 194 535 250 569
rect 194 501 205 535
rect 239 501 250 535
rect 194 467 250 501
rect 194 433 205 467
rect 239 433 250 467
rect 194 421 250 433
rect 350 739 406 751
rect 350 705 361 739
rect 395 705 406 739
rect 350 671 406 705
rect 350 637 361 671
rect 395 637 406 671
rect 350 603 406 637
rect 350 569 361 603
rect 395 569 406 603
rect 350 535 406 569
rect 350 501 361 535
rect 395 501 406 535
rect 350 467 406 501
rect 350 433 361 467
rect 395 433 406 467
rect 350 421 406 433
rect 506 739 562 751
rect 506 705 517 739
rect 551 705 562 739
rect 506 671 562 705
rect 506 637 517 671
rect 551 637 562 671
rect 506 603 562 637
rect 506 569 517 603
rect 551 569 562 603
rect 506 535 562 569
rect 506 501 517 535
rect 551 501 562 535
rect 506 467 562 501
rect 506 433 517 467
rect 551 433 562 467
rect 506 421 562 433
rect 662 739 719 751
rect 662 705 673 739
rect 707 705 719 739
rect 662 671 719 705
rect 662 637 673 671
rect 707 637 719 671
rect 662 603 719 637
rect 662 569 673 603
rect 707 569 719 603
rect 662 535 719 569
rect 662 501 673 535
rect 707 501 719 535
rect 662 467 719 501
rect 662 433 673 467
rect 707 433 719 467
rect 662 421 719 433
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
rect 517 145 551 179
rect 673 145 707 179
<< mvpdiffc >>
rect 49 705 83 739
rect 49 637 83 671
rect 49 569 83 603
rect 49 501 83 535
rect 49 433 83 467
rect 205 705 239 739
rect 205 637 239 671
rect 205 569 239 603
rect 205 501 239 535
rect 205 433 239 467
rect 361 705 395 739
rect 361 637 395 671
rect 361 569 395 603
rect 361 501 395 535
rect 361 433 395 467
rect 517 705 551 739
rect 517 637 551 671
rect 517 569 551 603
rect 517 501 551 535
rect 517 433 551 467
rect 673 705 707 739
rect 673 637 707 671
rect 673 569 707 603
rect 673 501 707 535
rect 673 433 707 467
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 94 299 194 421
rect 250 299 350 421
rect 406 299 506 421
rect 562 299 662 421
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
rect 49 739 83 797
rect 49 671 83 705
rect 49 603 83 637
rect 49 535 83 569
rect 49 467 83 501
rect 49 417 83 433
rect 205 739 239 755
rect 205 671 239 705
rect 205 603 239 637
rect 205 535 239 569
rect 205 467 239 501
rect 205 350 239 433
rect 361 739 395 797
rect 361 671 395 705
rect 361 603 395 637
rect 361 535 395 569
rect 361 467 395 501
rect 361 417 395 433
rect 517 739 551 755
rect 517 671 551 705
rect 517 603 551 637
rect 517 535 551 569
rect 517 467 551 501
rect 127 289 161 350
rect 127 202 161 255
rect 49 179 83 195
rect 205 316 257 350
rect 205 276 239 316
rect 517 276 551 433
rect 673 739 707 797
rect 673 671 707 705
rect 673 603 707 637
rect 673 535 707 569
rect 673 467 707 501
rect 673 417 707 433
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
string MASKHINTS_PSDM 0 396 12 776 744 396 768 776 0 303 768 396
<< end >>
