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
rect 90 107 356 217
rect 412 107 678 217
<< mvpmos >>
rect 90 377 356 751
rect 412 377 678 751
<< mvndiff >>
rect 37 179 90 217
rect 37 145 45 179
rect 79 145 90 179
rect 37 107 90 145
rect 356 179 412 217
rect 356 145 367 179
rect 401 145 412 179
rect 356 107 412 145
rect 678 179 731 217
rect 678 145 689 179
rect 723 145 731 179
rect 678 107 731 145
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
rect 356 717 412 751
rect 356 683 367 717
rect 401 683 412 717
rect 356 649 412 683
rect 356 615 367 649
rect 401 615 412 649
rect 356 581 412 615
rect 356 547 367 581
rect 401 547 412 581
rect 356 513 412 547
rect 356 479 367 513
rect 401 479 412 513
rect 356 445 412 479
rect 356 411 367 445
rect 401 411 412 445
rect 356 377 412 411
rect 678 717 731 751
rect 678 683 689 717
rect 723 683 731 717
rect 678 649 731 683
rect 678 615 689 649
rect 723 615 731 649
rect 678 581 731 615
rect 678 547 689 581
rect 723 547 731 581
rect 678 513 731 547
rect 678 479 689 513
rect 723 479 731 513
rect 678 445 731 479
rect 678 411 689 445
rect 723 411 731 445
rect 678 377 731 411
<< mvndiffc >>
rect 45 145 79 179
rect 367 145 401 179
rect 689 145 723 179
<< mvpdiffc >>
rect 45 683 79 717
rect 45 615 79 649
rect 45 547 79 581
rect 45 479 79 513
rect 45 411 79 445
rect 367 683 401 717
rect 367 615 401 649
rect 367 547 401 581
rect 367 479 401 513
rect 367 411 401 445
rect 689 683 723 717
rect 689 615 723 649
rect 689 547 723 581
rect 689 479 723 513
rect 689 411 723 445
<< poly >>
rect 90 751 356 777
rect 412 751 678 777
rect 90 351 356 377
rect 290 330 356 351
rect 90 289 156 299
rect 90 255 106 289
rect 140 255 156 289
rect 290 296 306 330
rect 340 296 356 330
rect 290 286 356 296
rect 412 351 678 377
rect 412 330 478 351
rect 412 296 428 330
rect 462 296 478 330
rect 412 286 478 296
rect 612 289 678 299
rect 90 243 156 255
rect 612 255 628 289
rect 662 255 678 289
rect 612 243 678 255
rect 90 217 356 243
rect 412 217 678 243
rect 90 81 356 107
rect 412 81 678 107
<< polycont >>
rect 106 255 140 289
rect 306 296 340 330
rect 428 296 462 330
rect 628 255 662 289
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
rect 45 717 79 733
rect 45 649 79 683
rect 45 581 79 615
rect 45 513 79 547
rect 45 445 79 479
rect 367 717 401 797
rect 367 649 401 683
rect 367 581 401 615
rect 367 513 401 547
rect 367 445 401 479
rect 79 411 140 424
rect 45 390 140 411
rect 689 717 723 733
rect 689 649 723 683
rect 689 581 723 615
rect 689 513 723 547
rect 689 445 723 479
rect 367 395 401 411
rect 628 411 689 424
rect 106 289 140 390
rect 628 390 723 411
rect 106 239 140 255
rect 306 330 340 346
rect 306 202 340 296
rect 428 330 462 346
rect 428 202 462 296
rect 628 289 662 390
rect 628 239 662 255
rect 45 179 79 195
rect 306 179 462 202
rect 306 168 367 179
rect 45 17 79 145
rect 401 168 462 179
rect 689 179 723 195
rect 367 129 401 145
rect 689 17 723 145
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
port 1 nsew ground bidirectional
flabel metal1 s 0 766 768 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 768 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 768 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303
string MASKHINTS_NSDM 0 242 768 303 0 82 12 242 756 82 768 242 0 38 768 82
string MASKHINTS_PSDM 0 352 12 776 756 352 768 776 0 303 768 352
<< end >>
