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
rect 90 107 190 195
rect 255 107 355 217
rect 411 107 511 217
rect 576 107 676 195
<< mvpmos >>
rect 90 377 190 751
rect 255 377 355 751
<< mvndiff >>
rect 205 195 255 217
rect 37 168 90 195
rect 37 134 45 168
rect 79 134 90 168
rect 37 107 90 134
rect 190 107 255 195
rect 355 179 411 217
rect 355 145 366 179
rect 400 145 411 179
rect 355 107 411 145
rect 511 195 561 217
rect 511 107 576 195
rect 676 168 729 195
rect 676 134 687 168
rect 721 134 729 168
rect 676 107 729 134
<< mvpdiff >>
rect 37 717 90 751
rect 37 683 45 717
rect 79 683 90 717
rect 37 649 90 683
rect 37 615 45 649
rect 79 615 90 649
rect 37 581 90 615
rect 37 547 45 581
rect 79 547 90 581
rect 37 513 90 547
rect 37 479 45 513
rect 79 479 90 513
rect 37 445 90 479
rect 37 411 45 445
rect 79 411 90 445
rect 37 377 90 411
rect 190 717 255 751
rect 190 683 201 717
rect 235 683 255 717
rect 190 649 255 683
rect 190 615 201 649
rect 235 615 255 649
rect 190 581 255 615
rect 190 547 201 581
rect 235 547 255 581
rect 190 513 255 547
rect 190 479 201 513
rect 235 479 255 513
rect 190 445 255 479
rect 190 411 201 445
rect 235 411 255 445
rect 190 377 255 411
rect 355 717 408 751
rect 355 683 366 717
rect 400 683 408 717
rect 355 649 408 683
rect 355 615 366 649
rect 400 615 408 649
rect 355 581 408 615
rect 355 547 366 581
rect 400 547 408 581
rect 355 513 408 547
rect 355 479 366 513
rect 400 479 408 513
rect 355 445 408 479
rect 355 411 366 445
rect 400 411 408 445
rect 355 377 408 411
<< mvndiffc >>
rect 45 134 79 168
rect 366 145 400 179
rect 687 134 721 168
<< mvpdiffc >>
rect 45 683 79 717
rect 45 615 79 649
rect 45 547 79 581
rect 45 479 79 513
rect 45 411 79 445
rect 201 683 235 717
rect 201 615 235 649
rect 201 547 235 581
rect 201 479 235 513
rect 201 411 235 445
rect 366 683 400 717
rect 366 615 400 649
rect 366 547 400 581
rect 366 479 400 513
rect 366 411 400 445
<< poly >>
rect 90 751 190 777
rect 255 751 355 777
rect 90 289 190 377
rect 90 255 123 289
rect 157 255 190 289
rect 90 195 190 255
rect 255 299 355 377
rect 255 289 511 299
rect 255 255 288 289
rect 322 255 511 289
rect 255 245 511 255
rect 255 217 355 245
rect 411 217 511 245
rect 576 289 676 299
rect 576 255 609 289
rect 643 255 676 289
rect 576 195 676 255
rect 90 81 190 107
rect 255 81 355 107
rect 411 81 511 107
rect 576 81 676 107
<< polycont >>
rect 123 255 157 289
rect 288 255 322 289
rect 609 255 643 289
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
rect 45 717 79 797
rect 45 649 79 683
rect 45 581 79 615
rect 45 513 79 547
rect 45 445 79 479
rect 201 717 235 733
rect 201 649 235 683
rect 201 581 235 615
rect 201 513 235 547
rect 201 445 235 479
rect 45 395 79 411
rect 123 350 157 390
rect 123 289 161 350
rect 157 255 161 289
rect 123 242 161 255
rect 123 239 157 242
rect 201 202 235 411
rect 366 717 400 797
rect 366 649 400 683
rect 366 581 400 615
rect 366 513 400 547
rect 366 445 400 479
rect 366 395 400 411
rect 288 289 322 306
rect 609 289 643 390
rect 322 255 545 276
rect 288 242 545 255
rect 288 239 322 242
rect 45 168 79 184
rect 201 179 400 202
rect 201 168 366 179
rect 45 17 79 134
rect 223 94 257 168
rect 511 168 545 242
rect 609 239 643 255
rect 687 168 721 184
rect 366 129 400 145
rect 687 17 721 134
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
rect 123 390 157 424
rect 609 390 643 424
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
rect 111 424 655 430
rect 111 390 123 424
rect 157 390 609 424
rect 643 390 655 424
rect 111 384 655 390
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
flabel locali s 511 168 545 276 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 350 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 94 257 202 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 766 70 768 303 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303 0 232 168 254 598 232 768 254 766 70 768 232
string MASKHINTS_NSDM 0 242 768 303 0 220 180 242 586 220 768 242 0 82 12 220 754 82 768 220 0 38 768 82
string MASKHINTS_PSDM 0 352 12 776 433 352 768 776 0 303 768 352
<< end >>
