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
rect 94 513 194 751
rect 250 513 350 751
rect 406 513 506 751
rect 562 513 662 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 107 250 217
rect 350 179 406 217
rect 350 145 361 179
rect 395 145 406 179
rect 350 107 406 145
rect 506 107 562 217
rect 662 179 719 217
rect 662 145 673 179
rect 707 145 719 179
rect 662 107 719 145
<< mvpdiff >>
rect 37 717 94 751
rect 37 683 49 717
rect 83 683 94 717
rect 37 649 94 683
rect 37 615 49 649
rect 83 615 94 649
rect 37 581 94 615
rect 37 547 49 581
rect 83 547 94 581
rect 37 513 94 547
rect 194 717 250 751
rect 194 683 205 717
rect 239 683 250 717
rect 194 649 250 683
rect 194 615 205 649
rect 239 615 250 649
rect 194 581 250 615
rect 194 547 205 581
rect 239 547 250 581
rect 194 513 250 547
rect 350 717 406 751
rect 350 683 361 717
rect 395 683 406 717
rect 350 649 406 683
rect 350 615 361 649
rect 395 615 406 649
rect 350 581 406 615
rect 350 547 361 581
rect 395 547 406 581
rect 350 513 406 547
rect 506 717 562 751
rect 506 683 517 717
rect 551 683 562 717
rect 506 649 562 683
rect 506 615 517 649
rect 551 615 562 649
rect 506 581 562 615
rect 506 547 517 581
rect 551 547 562 581
rect 506 513 562 547
rect 662 717 719 751
rect 662 683 673 717
rect 707 683 719 717
rect 662 649 719 683
rect 662 615 673 649
rect 707 615 719 649
rect 662 581 719 615
rect 662 547 673 581
rect 707 547 719 581
rect 662 513 719 547
<< mvndiffc >>
rect 49 145 83 179
rect 361 145 395 179
rect 673 145 707 179
<< mvpdiffc >>
rect 49 683 83 717
rect 49 615 83 649
rect 49 547 83 581
rect 205 683 239 717
rect 205 615 239 649
rect 205 547 239 581
rect 361 683 395 717
rect 361 615 395 649
rect 361 547 395 581
rect 517 683 551 717
rect 517 615 551 649
rect 517 547 551 581
rect 673 683 707 717
rect 673 615 707 649
rect 673 547 707 581
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 94 289 194 513
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 250 299 350 513
rect 406 299 506 513
rect 250 289 506 299
rect 250 255 439 289
rect 473 255 506 289
rect 250 245 506 255
rect 250 217 350 245
rect 406 217 506 245
rect 562 289 662 513
rect 562 255 595 289
rect 629 255 662 289
rect 562 217 662 255
rect 94 81 194 107
rect 250 81 350 107
rect 406 81 506 107
rect 562 81 662 107
<< polycont >>
rect 127 255 161 289
rect 439 255 473 289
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
rect 49 717 83 797
rect 49 649 83 683
rect 49 581 83 615
rect 49 531 83 547
rect 205 717 239 733
rect 205 649 239 683
rect 205 581 239 615
rect 127 289 161 306
rect 49 179 83 195
rect 49 17 83 145
rect 127 128 161 255
rect 205 276 239 547
rect 361 717 395 797
rect 361 649 395 683
rect 361 581 395 615
rect 361 531 395 547
rect 517 717 551 733
rect 517 649 551 683
rect 517 581 551 615
rect 415 306 449 350
rect 415 289 473 306
rect 205 242 257 276
rect 415 255 439 289
rect 415 242 473 255
rect 205 202 239 242
rect 439 239 473 242
rect 517 202 551 547
rect 673 717 707 797
rect 673 649 707 683
rect 673 581 707 615
rect 673 531 707 547
rect 205 179 551 202
rect 205 168 361 179
rect 395 168 551 179
rect 595 289 629 306
rect 361 129 395 145
rect 595 128 629 255
rect 673 179 707 195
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
rect 127 94 161 128
rect 595 94 629 128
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
rect 115 128 641 134
rect 115 94 127 128
rect 161 94 595 128
rect 629 94 641 128
rect 115 88 641 94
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
port 3 nsew ground bidirectional
flabel metal1 s 0 766 768 862 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 0 303 768 814 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 768 303 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 415 242 449 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 242 257 276 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 756 70 768 303 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303 756 70 768 254
string MASKHINTS_NSDM 0 242 768 303 0 82 12 242 744 82 768 242 0 38 768 82
string MASKHINTS_PSDM 0 488 12 776 744 488 768 776 0 303 768 488
<< end >>
