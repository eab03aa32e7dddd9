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
rect 94 107 194 217
rect 406 107 506 217
rect 874 107 974 217
<< mvpmos >>
rect 94 509 194 751
rect 250 509 350 751
rect 562 429 662 751
rect 718 429 818 751
rect 874 429 974 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 251 217
rect 194 145 205 179
rect 239 145 251 179
rect 194 107 251 145
rect 349 179 406 217
rect 349 145 361 179
rect 395 145 406 179
rect 349 107 406 145
rect 506 179 563 217
rect 506 145 517 179
rect 551 145 563 179
rect 506 107 563 145
rect 817 179 874 217
rect 817 145 829 179
rect 863 145 874 179
rect 817 107 874 145
rect 974 179 1031 217
rect 974 145 985 179
rect 1019 145 1031 179
rect 974 107 1031 145
<< mvpdiff >>
rect 37 715 94 751
rect 37 681 49 715
rect 83 681 94 715
rect 37 647 94 681
rect 37 613 49 647
rect 83 613 94 647
rect 37 579 94 613
rect 37 545 49 579
rect 83 545 94 579
rect 37 509 94 545
rect 194 715 250 751
rect 194 681 205 715
rect 239 681 250 715
rect 194 647 250 681
rect 194 613 205 647
rect 239 613 250 647
rect 194 579 250 613
rect 194 545 205 579
rect 239 545 250 579
rect 194 509 250 545
rect 350 715 407 751
rect 350 681 361 715
rect 395 681 407 715
rect 350 647 407 681
rect 350 613 361 647
rect 395 613 407 647
rect 350 579 407 613
rect 350 545 361 579
rect 395 545 407 579
rect 350 509 407 545
rect 505 743 562 751
rect 505 709 517 743
rect 551 709 562 743
rect 505 675 562 709
rect 505 641 517 675
rect 551 641 562 675
rect 505 607 562 641
rect 505 573 517 607
rect 551 573 562 607
rect 505 539 562 573
rect 505 505 517 539
rect 551 505 562 539
rect 505 471 562 505
rect 505 437 517 471
rect 551 437 562 471
rect 505 429 562 437
rect 662 743 718 751
rect 662 709 673 743
rect 707 709 718 743
rect 662 675 718 709
rect 662 641 673 675
rect 707 641 718 675
rect 662 607 718 641
rect 662 573 673 607
rect 707 573 718 607
rect 662 539 718 573
rect 662 505 673 539
rect 707 505 718 539
rect 662 471 718 505
rect 662 437 673 471
rect 707 437 718 471
rect 662 429 718 437
rect 818 743 874 751
rect 818 709 829 743
rect 863 709 874 743
rect 818 675 874 709
rect 818 641 829 675
rect 863 641 874 675
rect 818 607 874 641
rect 818 573 829 607
rect 863 573 874 607
rect 818 539 874 573
rect 818 505 829 539
rect 863 505 874 539
rect 818 471 874 505
rect 818 437 829 471
rect 863 437 874 471
rect 818 429 874 437
rect 974 743 1031 751
rect 974 709 985 743
rect 1019 709 1031 743
rect 974 675 1031 709
rect 974 641 985 675
rect 1019 641 1031 675
rect 974 607 1031 641
rect 974 573 985 607
rect 1019 573 1031 607
rect 974 539 1031 573
rect 974 505 985 539
rect 1019 505 1031 539
rect 974 471 1031 505
rect 974 437 985 471
rect 1019 437 1031 471
rect 974 429 1031 437
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
rect 517 145 551 179
rect 829 145 863 179
rect 985 145 1019 179
<< mvpdiffc >>
rect 49 681 83 715
rect 49 613 83 647
rect 49 545 83 579
rect 205 681 239 715
rect 205 613 239 647
rect 205 545 239 579
rect 361 681 395 715
rect 361 613 395 647
rect 361 545 395 579
rect 517 709 551 743
rect 517 641 551 675
rect 517 573 551 607
rect 517 505 551 539
rect 517 437 551 471
rect 673 709 707 743
rect 673 641 707 675
rect 673 573 707 607
rect 673 505 707 539
rect 673 437 707 471
rect 829 709 863 743
rect 829 641 863 675
rect 829 573 863 607
rect 829 505 863 539
rect 829 437 863 471
rect 985 709 1019 743
rect 985 641 1019 675
rect 985 573 1019 607
rect 985 505 1019 539
rect 985 437 1019 471
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 562 751 662 777
rect 718 751 818 777
rect 874 751 974 777
rect 94 299 194 509
rect 250 299 350 509
rect 562 299 662 429
rect 718 299 818 429
rect 874 299 974 429
rect 94 289 350 299
rect 94 255 127 289
rect 161 255 350 289
rect 94 245 350 255
rect 406 289 974 299
rect 406 255 439 289
rect 473 255 974 289
rect 406 245 974 255
rect 94 217 194 245
rect 406 217 506 245
rect 874 217 974 245
rect 94 81 194 107
rect 406 81 506 107
rect 874 81 974 107
<< polycont >>
rect 127 255 161 289
rect 439 255 473 289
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
rect 49 715 83 797
rect 49 647 83 681
rect 49 579 83 613
rect 49 529 83 545
rect 205 715 239 731
rect 205 647 239 681
rect 205 579 239 613
rect 127 289 161 306
rect 127 239 161 255
rect 205 276 239 545
rect 361 715 395 797
rect 361 647 395 681
rect 361 579 395 613
rect 361 529 395 545
rect 517 743 551 759
rect 517 675 551 709
rect 517 607 551 641
rect 517 539 551 573
rect 517 471 551 505
rect 439 289 473 306
rect 205 255 439 276
rect 517 276 551 437
rect 673 743 707 797
rect 673 675 707 709
rect 673 607 707 641
rect 673 539 707 573
rect 673 471 707 505
rect 673 421 707 437
rect 829 743 863 759
rect 829 675 863 709
rect 829 607 863 641
rect 829 539 863 573
rect 829 471 863 505
rect 829 276 863 437
rect 985 743 1019 797
rect 985 675 1019 709
rect 985 607 1019 641
rect 985 539 1019 573
rect 985 471 1019 505
rect 985 421 1019 437
rect 205 242 473 255
rect 511 242 863 276
rect 49 179 83 195
rect 49 17 83 145
rect 205 179 239 242
rect 439 239 473 242
rect 205 129 239 145
rect 361 179 395 195
rect 361 17 395 145
rect 517 179 551 242
rect 517 129 551 145
rect 829 179 863 242
rect 829 129 863 145
rect 985 179 1019 195
rect 985 17 1019 145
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
port 2 nsew ground bidirectional
flabel metal1 s 0 766 1152 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 1152 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 1152 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 511 242 551 276 0 FreeSans 54 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 600 70 780 303 1068 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 600 70 780 254 1068 70 1152 254
string MASKHINTS_NSDM 0 242 1152 303 0 82 12 242 588 82 792 242 1056 82 1152 242 0 38 1152 82
string MASKHINTS_PSDM 0 484 12 776 0 404 480 484 1056 404 1152 776 0 303 1152 404
<< end >>
