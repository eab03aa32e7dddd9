magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2412 2122
<< nwell >>
rect 0 303 1152 852
<< pwell >>
rect 0 0 1152 303
<< mvnmos >>
rect 90 107 290 217
rect 346 107 546 217
rect 602 107 802 217
rect 858 107 1058 217
<< mvpmos >>
rect 90 377 290 751
rect 346 377 546 751
rect 602 377 802 751
rect 858 377 1058 751
<< mvndiff >>
rect 37 179 90 217
rect 37 145 45 179
rect 79 145 90 179
rect 37 107 90 145
rect 290 179 346 217
rect 290 145 301 179
rect 335 145 346 179
rect 290 107 346 145
rect 546 179 602 217
rect 546 145 557 179
rect 591 145 602 179
rect 546 107 602 145
rect 802 179 858 217
rect 802 145 813 179
rect 847 145 858 179
rect 802 107 858 145
rect 1058 179 1111 217
rect 1058 145 1069 179
rect 1103 145 1111 179
rect 1058 107 1111 145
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
rect 290 717 346 751
rect 290 683 301 717
rect 335 683 346 717
rect 290 649 346 683
rect 290 615 301 649
rect 335 615 346 649
rect 290 581 346 615
rect 290 547 301 581
rect 335 547 346 581
rect 290 513 346 547
rect 290 479 301 513
rect 335 479 346 513
rect 290 445 346 479
rect 290 411 301 445
rect 335 411 346 445
rect 290 377 346 411
rect 546 717 602 751
rect 546 683 557 717
rect 591 683 602 717
rect 546 649 602 683
rect 546 615 557 649
rect 591 615 602 649
rect 546 581 602 615
rect 546 547 557 581
rect 591 547 602 581
rect 546 513 602 547
rect 546 479 557 513
rect 591 479 602 513
rect 546 445 602 479
rect 546 411 557 445
rect 591 411 602 445
rect 546 377 602 411
rect 802 717 858 751
rect 802 683 813 717
rect 847 683 858 717
rect 802 649 858 683
rect 802 615 813 649
rect 847 615 858 649
rect 802 581 858 615
rect 802 547 813 581
rect 847 547 858 581
rect 802 513 858 547
rect 802 479 813 513
rect 847 479 858 513
rect 802 445 858 479
rect 802 411 813 445
rect 847 411 858 445
rect 802 377 858 411
rect 1058 717 1111 751
rect 1058 683 1069 717
rect 1103 683 1111 717
rect 1058 649 1111 683
rect 1058 615 1069 649
rect 1103 615 1111 649
rect 1058 581 1111 615
rect 1058 547 1069 581
rect 1103 547 1111 581
rect 1058 513 1111 547
rect 1058 479 1069 513
rect 1103 479 1111 513
rect 1058 445 1111 479
rect 1058 411 1069 445
rect 1103 411 1111 445
rect 1058 377 1111 411
<< mvndiffc >>
rect 45 145 79 179
rect 301 145 335 179
rect 557 145 591 179
rect 813 145 847 179
rect 1069 145 1103 179
<< mvpdiffc >>
rect 45 683 79 717
rect 45 615 79 649
rect 45 547 79 581
rect 45 479 79 513
rect 45 411 79 445
rect 301 683 335 717
rect 301 615 335 649
rect 301 547 335 581
rect 301 479 335 513
rect 301 411 335 445
rect 557 683 591 717
rect 557 615 591 649
rect 557 547 591 581
rect 557 479 591 513
rect 557 411 591 445
rect 813 683 847 717
rect 813 615 847 649
rect 813 547 847 581
rect 813 479 847 513
rect 813 411 847 445
rect 1069 683 1103 717
rect 1069 615 1103 649
rect 1069 547 1103 581
rect 1069 479 1103 513
rect 1069 411 1103 445
<< poly >>
rect 90 751 290 777
rect 346 751 546 777
rect 602 751 802 777
rect 858 751 1058 777
rect 90 351 290 377
rect 224 330 290 351
rect 90 289 156 299
rect 90 255 106 289
rect 140 255 156 289
rect 224 296 240 330
rect 274 296 290 330
rect 224 286 290 296
rect 346 351 546 377
rect 602 351 802 377
rect 346 330 412 351
rect 346 296 362 330
rect 396 296 412 330
rect 736 330 802 351
rect 346 286 412 296
rect 480 289 546 299
rect 90 243 156 255
rect 480 255 496 289
rect 530 255 546 289
rect 480 243 546 255
rect 90 217 290 243
rect 346 217 546 243
rect 602 289 668 299
rect 602 255 618 289
rect 652 255 668 289
rect 736 296 752 330
rect 786 296 802 330
rect 736 286 802 296
rect 858 351 1058 377
rect 858 330 924 351
rect 858 296 874 330
rect 908 296 924 330
rect 858 286 924 296
rect 992 289 1058 299
rect 602 243 668 255
rect 992 255 1008 289
rect 1042 255 1058 289
rect 992 243 1058 255
rect 602 217 802 243
rect 858 217 1058 243
rect 90 81 290 107
rect 346 81 546 107
rect 602 81 802 107
rect 858 81 1058 107
<< polycont >>
rect 106 255 140 289
rect 240 296 274 330
rect 362 296 396 330
rect 496 255 530 289
rect 618 255 652 289
rect 752 296 786 330
rect 874 296 908 330
rect 1008 255 1042 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1152 831
rect 45 717 79 733
rect 45 649 79 683
rect 45 581 79 615
rect 45 513 79 547
rect 45 445 79 479
rect 301 717 335 797
rect 301 649 335 683
rect 301 581 335 615
rect 301 513 335 547
rect 301 445 335 479
rect 79 411 140 424
rect 45 390 140 411
rect 557 717 591 733
rect 557 649 591 683
rect 557 581 591 615
rect 557 513 591 547
rect 557 445 591 479
rect 301 395 335 411
rect 496 411 557 424
rect 813 717 847 797
rect 813 649 847 683
rect 813 581 847 615
rect 813 513 847 547
rect 813 445 847 479
rect 591 411 652 424
rect 106 289 140 390
rect 496 390 652 411
rect 1069 717 1103 733
rect 1069 649 1103 683
rect 1069 581 1103 615
rect 1069 513 1103 547
rect 1069 445 1103 479
rect 813 395 847 411
rect 1008 411 1069 424
rect 106 239 140 255
rect 240 330 274 346
rect 240 202 274 296
rect 362 330 396 346
rect 362 202 396 296
rect 496 289 530 390
rect 496 239 530 255
rect 618 289 652 390
rect 1008 390 1103 411
rect 618 239 652 255
rect 752 330 786 346
rect 45 179 79 195
rect 240 179 396 202
rect 752 202 786 296
rect 874 330 908 346
rect 874 202 908 296
rect 1008 289 1042 390
rect 1008 239 1042 255
rect 240 168 301 179
rect 45 17 79 145
rect 335 168 396 179
rect 557 179 591 195
rect 301 129 335 145
rect 752 179 908 202
rect 752 168 813 179
rect 557 17 591 145
rect 847 168 908 179
rect 1069 179 1103 195
rect 813 129 847 145
rect 1069 17 1103 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
<< metal1 >>
rect 0 831 1152 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1152 831
rect 0 766 1152 797
rect 0 17 1152 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 0 -48 1152 -17
<< labels >>
flabel metal1 s 0 -48 1152 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 1152 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 1152 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 1152 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 1148 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 1148 70 1152 254
string MASKHINTS_NSDM 0 242 1152 303 0 82 12 242 1136 82 1152 242 0 38 1152 82
string MASKHINTS_PSDM 0 352 12 776 1136 352 1152 776 0 303 1152 352
<< end >>
