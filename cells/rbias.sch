v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 70 420 0 {}
N 420 100 400 100 {}
N 400 100 400 0 {}
N 780 70 780 0 {}
N 780 100 800 100 {}
N 800 100 800 0 {}
N 460 100 700 100 {}
N 700 100 740 100 {}
N 780 160 700 160 {}
N 700 160 700 100 {}
N 780 130 780 160 {}
N 780 160 780 200 {}
N 780 200 780 270 {}
N 780 300 840 300 {}
N 780 330 780 460 {}
N 780 460 780 470 {}
N 780 530 780 800 {}
N 420 130 420 300 {}
N 420 300 420 380 {}
N 420 380 420 430 {}
N 420 300 740 300 {}
N 420 490 420 800 {}
N 420 460 400 460 {}
N 400 460 400 800 {}
N 460 460 780 460 {}
N 420 380 1000 380 {}
N 1000 380 1340 380 {}
N 1340 380 1800 380 {}
N 1000 470 1000 380 {}
N 1000 530 1000 800 {}
N 1240 210 1240 200 {}
N 1240 200 780 200 {}
N 1240 270 1240 290 {}
N 1240 290 1240 320 {}
N 1240 240 1220 240 {}
N 1220 240 1220 290 {}
N 1220 290 1240 290 {}
N 1440 70 1440 0 {}
N 1440 100 1460 100 {}
N 1460 100 1460 0 {}
N 1400 100 1340 100 {}
N 1440 130 1440 240 {}
N 1440 240 1440 420 {}
N 1440 420 1440 450 {}
N 1280 240 1440 240 {}
N 1440 510 1440 800 {}
N 1440 480 1460 480 {}
N 1460 480 1460 800 {}
N 1340 380 1340 480 {}
N 1340 480 1400 480 {}
N 1440 420 1800 420 {}
N 1940 70 1940 0 {}
N 1940 100 1960 100 {}
N 1960 100 1960 0 {}
N 1800 380 1860 380 {}
N 1860 380 1860 100 {}
N 1860 100 1900 100 {}
N 1800 420 1840 420 {}
N 1840 420 1840 500 {}
N 1840 500 1900 500 {}
N 1940 530 1940 800 {}
N 1940 500 1960 500 {}
N 1960 500 1960 800 {}
N 1940 130 1940 200 {}
N 1940 200 1940 470 {}
N 2180 470 2180 200 {}
N 2140 500 2080 500 {}
N 2180 530 2180 800 {}
N 2180 500 2200 500 {}
N 2200 500 2200 800 {}
N 2440 470 2440 200 {}
N 2440 530 2440 800 {}
N 2720 70 2720 0 {}
N 2720 100 2740 100 {}
N 2740 100 2740 0 {}
N 2720 330 2720 800 {}
N 2720 300 2740 300 {}
N 2740 300 2740 800 {}
N 2680 100 2640 100 {}
N 2640 100 2640 160 {}
N 2640 160 2640 200 {}
N 2640 200 2640 300 {}
N 2640 300 2680 300 {}
N 2720 130 2720 240 {}
N 2720 240 2720 270 {}
N 1940 200 2180 200 {}
N 2180 200 2440 200 {}
N 2440 200 2640 200 {}
N 2640 160 2960 160 {}
N 2960 160 2960 300 {}
N 2960 300 3000 300 {}
N 3040 300 3120 300 {}
N 3480 300 3400 300 {}
N 3040 270 3040 240 {}
N 3040 240 3240 240 {}
N 3240 240 3480 240 {}
N 3480 240 3700 240 {}
N 3240 270 3240 240 {}
N 3480 270 3480 240 {}
N 3040 330 3040 360 {}
N 3040 360 3240 360 {}
N 3240 360 3300 360 {}
N 3300 360 3480 360 {}
N 3480 360 3480 330 {}
N 3240 330 3240 360 {}
N 2720 240 2800 240 {}
N 2800 240 2800 700 {}
N 2800 700 3580 700 {}
N 3580 700 3580 300 {}
N 3580 300 3520 300 {}
N 3300 360 3300 460 {}
N 3300 460 3300 510 {}
N 3300 540 3320 540 {}
N 3320 540 3320 570 {}
N 3320 570 3300 570 {}
N 3320 540 3320 460 {}
N 3320 460 3300 460 {}
N 3260 540 3220 540 {}
N 3700 120 3700 0 {}
N 3700 180 3700 240 {}
N 3700 240 3700 470 {}
N 3700 530 3700 800 {}
N 3700 500 3680 500 {}
N 3680 500 3680 800 {}
N 3740 500 3860 500 {}
N 3900 530 3900 800 {}
N 3900 500 3920 500 {}
N 3920 500 3920 800 {}
N 3900 470 3900 400 {}
N 3900 400 3940 400 {}
N 4340 70 4340 0 {}
N 4340 100 4360 100 {}
N 4360 100 4360 0 {}
N 4340 130 4340 160 {}
N 4340 160 4340 200 {}
N 4340 200 4340 240 {}
N 4340 160 4260 160 {}
N 4260 160 4260 100 {}
N 4260 100 4300 100 {}
N 4340 240 4340 270 {}
N 4300 300 4260 300 {}
N 4340 330 4340 800 {}
N 4340 300 4360 300 {}
N 4360 300 4360 800 {}
N 4340 200 4600 200 {}
N 4640 170 4640 0 {}
N 4640 230 4660 230 {}
N 4660 230 4660 200 {}
N 4660 200 4660 0 {}
N 4640 200 4660 200 {}
N 5180 70 5180 0 {}
N 5180 100 5160 100 {}
N 5160 100 5160 0 {}
N 5540 70 5540 0 {}
N 5540 100 5560 100 {}
N 5560 100 5560 0 {}
N 5220 100 5440 100 {}
N 5440 100 5500 100 {}
N 5540 130 5540 160 {}
N 5540 160 5540 270 {}
N 5540 160 5440 160 {}
N 5440 160 5440 100 {}
N 5020 300 5140 300 {}
N 5180 130 5180 200 {}
N 5180 200 5180 270 {}
N 5180 300 5540 300 {}
N 5180 330 5180 380 {}
N 5180 380 5360 380 {}
N 5360 380 5540 380 {}
N 5540 380 5540 330 {}
N 5360 430 5360 380 {}
N 5320 460 5280 460 {}
N 5360 490 5360 800 {}
N 5360 460 5380 460 {}
N 5380 460 5380 800 {}
N 5180 200 5760 200 {}
N 5760 200 6080 200 {}
N 6080 200 6120 200 {}
N 5760 160 5760 200 {}
N 5760 100 5760 0 {}
N 6160 170 6160 0 {}
N 6160 200 6180 200 {}
N 6180 200 6180 150 {}
N 6180 150 6160 150 {}
N 6160 230 6160 300 {}
N 6160 300 6160 330 {}
N 6160 360 6180 360 {}
N 6180 360 6180 300 {}
N 6180 300 6160 300 {}
N 6120 360 6080 360 {}
N 6160 390 6160 460 {}
N 6160 460 6160 510 {}
N 6160 570 6160 800 {}
N 6160 460 5660 460 {}
N 5660 460 5660 300 {}
N 5660 300 5580 300 {}
N 6520 90 6520 0 {}
N 6520 120 6540 120 {}
N 6540 120 6540 0 {}
N 6080 200 6080 120 {}
N 6080 120 6480 120 {}
N 6520 150 6520 260 {}
N 6520 260 6520 290 {}
N 6520 320 6500 320 {}
N 6500 320 6500 260 {}
N 6500 260 6520 260 {}
N 6820 90 6820 0 {}
N 6820 120 6840 120 {}
N 6840 120 6840 0 {}
N 6780 120 6740 120 {}
N 6820 150 6820 260 {}
N 6820 260 6820 290 {}
N 6820 320 6840 320 {}
N 6840 320 6840 260 {}
N 6840 260 6820 260 {}
N 6560 320 6780 320 {}
N 6520 350 6520 400 {}
N 6520 400 6820 400 {}
N 6820 400 7000 400 {}
N 7000 400 7140 400 {}
N 7140 400 7300 400 {}
N 6820 350 6820 400 {}
N 7000 490 7000 400 {}
N 6960 520 6920 520 {}
N 7000 520 7080 520 {}
N 7000 550 7000 620 {}
N 7000 680 7000 800 {}
N 7000 650 6980 650 {}
N 6980 650 6980 800 {}
N 7140 400 7140 650 {}
N 7140 650 7040 650 {}
N 7140 650 7200 650 {}
N 7240 620 7260 620 {}
N 7260 620 7260 650 {}
N 7260 650 7260 800 {}
N 7240 650 7260 650 {}
N 7240 680 7240 800 {}
N 7740 90 7740 0 {}
N 7740 120 7760 120 {}
N 7760 120 7760 0 {}
N 7700 120 7660 120 {}
N 7740 150 7740 260 {}
N 7740 260 7740 290 {}
N 7740 320 7760 320 {}
N 7760 320 7760 260 {}
N 7760 260 7740 260 {}
N 7700 320 7660 320 {}
N 7740 350 7740 400 {}
N 7740 400 7740 450 {}
N 7740 510 7740 580 {}
N 7740 580 7740 630 {}
N 7740 580 7660 580 {}
N 7660 580 7660 660 {}
N 7660 660 7700 660 {}
N 7740 690 7740 800 {}
N 7740 660 7760 660 {}
N 7760 660 7760 800 {}
N 7740 400 8000 400 {}
N 8000 400 8000 520 {}
N 8000 520 8040 520 {}
N 8080 490 8100 490 {}
N 8100 490 8100 520 {}
N 8100 520 8100 800 {}
N 8080 520 8100 520 {}
N 8080 550 8080 800 {}
N 8000 400 8220 400 {}
N 8540 70 8540 0 {}
N 8540 100 8520 100 {}
N 8520 100 8520 0 {}
N 8840 70 8840 0 {}
N 8840 100 8860 100 {}
N 8860 100 8860 0 {}
N 9080 70 9080 0 {}
N 9080 100 9060 100 {}
N 9060 100 9060 0 {}
N 9480 70 9480 0 {}
N 9480 100 9500 100 {}
N 9500 100 9500 0 {}
N 8580 100 8740 100 {}
N 8740 100 8800 100 {}
N 8840 130 8840 160 {}
N 8840 160 8840 270 {}
N 8840 160 8740 160 {}
N 8740 160 8740 100 {}
N 9120 100 9180 100 {}
N 9180 100 9440 100 {}
N 9080 130 9080 160 {}
N 9080 160 9080 270 {}
N 9080 160 9180 160 {}
N 9180 160 9180 100 {}
N 8800 300 8760 300 {}
N 9120 300 9200 300 {}
N 8840 300 9080 300 {}
N 8840 330 8840 380 {}
N 8840 380 8960 380 {}
N 8960 380 9080 380 {}
N 9080 380 9080 330 {}
N 8960 430 8960 380 {}
N 8920 460 8880 460 {}
N 8960 460 8980 460 {}
N 8980 460 8980 520 {}
N 8980 520 8960 520 {}
N 8960 490 8960 520 {}
N 8960 520 8960 800 {}
N 8540 130 8540 540 {}
N 8540 540 8540 570 {}
N 8540 540 8620 540 {}
N 8620 540 8620 600 {}
N 8580 600 8620 600 {}
N 8620 600 9440 600 {}
N 8540 630 8540 800 {}
N 8540 600 8520 600 {}
N 8520 600 8520 800 {}
N 9480 630 9480 800 {}
N 9480 600 9500 600 {}
N 9500 600 9500 800 {}
N 9480 130 9480 300 {}
N 9480 300 9480 420 {}
N 9480 420 9480 570 {}
N 9480 300 9660 300 {}
N 9660 300 9840 300 {}
N 9660 370 9660 300 {}
N 9660 430 9660 500 {}
N 9660 500 9800 500 {}
N 9840 470 9840 420 {}
N 9840 420 9960 420 {}
N 9960 420 9960 0 {}
N 9840 500 9860 500 {}
N 9860 500 9860 420 {}
N 9840 530 9860 530 {}
N 9860 530 9860 500 {}
N 10300 400 10260 400 {}
N 10260 400 10260 0 {}
N 10340 370 10360 370 {}
N 10360 370 10360 400 {}
N 10360 400 10360 800 {}
N 10340 400 10360 400 {}
N 10340 430 10340 800 {}
N 6440 1070 6440 1000 {}
N 6440 1100 6460 1100 {}
N 6460 1100 6460 1000 {}
N 6440 1130 6440 1180 {}
N 6440 1180 6440 1230 {}
N 6440 1180 6580 1180 {}
N 6440 1290 6440 1320 {}
N 6440 1260 6520 1260 {}
N 6440 1440 6520 1440 {}
N 6780 1440 6660 1440 {}
N 6440 1410 6440 1380 {}
N 6440 1380 6780 1380 {}
N 6780 1380 6980 1380 {}
N 6980 1380 7060 1380 {}
N 6780 1410 6780 1380 {}
N 6980 1410 6980 1380 {}
N 6440 1470 6440 1500 {}
N 6440 1500 6780 1500 {}
N 6780 1500 6780 1470 {}
N 6980 1470 6980 1800 {}
N 6980 1440 7000 1440 {}
N 7000 1440 7000 1800 {}
N 6820 1440 6880 1440 {}
N 6880 1440 6940 1440 {}
N 6440 1590 6440 1570 {}
N 6440 1570 6500 1570 {}
N 6440 1620 6460 1620 {}
N 6460 1620 6460 1570 {}
N 6440 1650 6440 1680 {}
N 6440 1680 6440 1710 {}
N 6440 1680 6880 1680 {}
N 6880 1680 6880 1440 {}
N 6440 1770 6440 1800 {}
N 6440 1740 6460 1740 {}
N 6460 1740 6460 1800 {}
N 6340 1100 6340 1180 {}
N 6340 1180 6340 1260 {}
N 6340 1260 6340 1440 {}
N 6340 1440 6340 1620 {}
N 6340 1620 6340 1740 {}
N 6340 1100 6400 1100 {}
N 6340 1260 6400 1260 {}
N 6340 1440 6400 1440 {}
N 6340 1620 6400 1620 {}
N 6340 1740 6400 1740 {}
N 6300 1180 6340 1180 {}
N 7300 1070 7300 1000 {}
N 7300 1100 7320 1100 {}
N 7320 1100 7320 1000 {}
N 7300 1130 7300 1180 {}
N 7300 1180 7300 1230 {}
N 7300 1180 7440 1180 {}
N 7300 1290 7300 1320 {}
N 7300 1260 7380 1260 {}
N 7300 1440 7380 1440 {}
N 7640 1440 7520 1440 {}
N 7300 1410 7300 1380 {}
N 7300 1380 7640 1380 {}
N 7640 1380 7840 1380 {}
N 7840 1380 7920 1380 {}
N 7640 1410 7640 1380 {}
N 7840 1410 7840 1380 {}
N 7300 1470 7300 1500 {}
N 7300 1500 7640 1500 {}
N 7640 1500 7640 1470 {}
N 7840 1470 7840 1800 {}
N 7840 1440 7860 1440 {}
N 7860 1440 7860 1800 {}
N 7680 1440 7740 1440 {}
N 7740 1440 7800 1440 {}
N 7300 1590 7300 1570 {}
N 7300 1570 7360 1570 {}
N 7300 1620 7320 1620 {}
N 7320 1620 7320 1570 {}
N 7300 1650 7300 1680 {}
N 7300 1680 7300 1710 {}
N 7300 1680 7740 1680 {}
N 7740 1680 7740 1440 {}
N 7300 1770 7300 1800 {}
N 7300 1740 7320 1740 {}
N 7320 1740 7320 1800 {}
N 7200 1100 7200 1180 {}
N 7200 1180 7200 1260 {}
N 7200 1260 7200 1440 {}
N 7200 1440 7200 1620 {}
N 7200 1620 7200 1740 {}
N 7200 1100 7260 1100 {}
N 7200 1260 7260 1260 {}
N 7200 1440 7260 1440 {}
N 7200 1620 7260 1620 {}
N 7200 1740 7260 1740 {}
N 7160 1180 7200 1180 {}
N 8160 1070 8160 1000 {}
N 8160 1100 8180 1100 {}
N 8180 1100 8180 1000 {}
N 8160 1130 8160 1180 {}
N 8160 1180 8160 1230 {}
N 8160 1180 8300 1180 {}
N 8160 1290 8160 1320 {}
N 8160 1260 8240 1260 {}
N 8160 1440 8240 1440 {}
N 8500 1440 8380 1440 {}
N 8160 1410 8160 1380 {}
N 8160 1380 8500 1380 {}
N 8500 1380 8700 1380 {}
N 8700 1380 8780 1380 {}
N 8500 1410 8500 1380 {}
N 8700 1410 8700 1380 {}
N 8160 1470 8160 1500 {}
N 8160 1500 8500 1500 {}
N 8500 1500 8500 1470 {}
N 8700 1470 8700 1800 {}
N 8700 1440 8720 1440 {}
N 8720 1440 8720 1800 {}
N 8540 1440 8600 1440 {}
N 8600 1440 8660 1440 {}
N 8160 1590 8160 1570 {}
N 8160 1570 8220 1570 {}
N 8160 1620 8180 1620 {}
N 8180 1620 8180 1570 {}
N 8160 1650 8160 1680 {}
N 8160 1680 8160 1710 {}
N 8160 1680 8600 1680 {}
N 8600 1680 8600 1440 {}
N 8160 1770 8160 1800 {}
N 8160 1740 8180 1740 {}
N 8180 1740 8180 1800 {}
N 8060 1100 8060 1180 {}
N 8060 1180 8060 1260 {}
N 8060 1260 8060 1440 {}
N 8060 1440 8060 1620 {}
N 8060 1620 8060 1740 {}
N 8060 1100 8120 1100 {}
N 8060 1260 8120 1260 {}
N 8060 1440 8120 1440 {}
N 8060 1620 8120 1620 {}
N 8060 1740 8120 1740 {}
N 8020 1180 8060 1180 {}
N 9020 1070 9020 1000 {}
N 9020 1100 9040 1100 {}
N 9040 1100 9040 1000 {}
N 9020 1130 9020 1180 {}
N 9020 1180 9020 1230 {}
N 9020 1180 9160 1180 {}
N 9020 1290 9020 1320 {}
N 9020 1260 9100 1260 {}
N 9020 1440 9100 1440 {}
N 9360 1440 9240 1440 {}
N 9020 1410 9020 1380 {}
N 9020 1380 9360 1380 {}
N 9360 1380 9560 1380 {}
N 9560 1380 9640 1380 {}
N 9360 1410 9360 1380 {}
N 9560 1410 9560 1380 {}
N 9020 1470 9020 1500 {}
N 9020 1500 9360 1500 {}
N 9360 1500 9360 1470 {}
N 9560 1470 9560 1800 {}
N 9560 1440 9580 1440 {}
N 9580 1440 9580 1800 {}
N 9400 1440 9460 1440 {}
N 9460 1440 9520 1440 {}
N 9020 1590 9020 1570 {}
N 9020 1570 9080 1570 {}
N 9020 1620 9040 1620 {}
N 9040 1620 9040 1570 {}
N 9020 1650 9020 1680 {}
N 9020 1680 9020 1710 {}
N 9020 1680 9460 1680 {}
N 9460 1680 9460 1440 {}
N 9020 1770 9020 1800 {}
N 9020 1740 9040 1740 {}
N 9040 1740 9040 1800 {}
N 8920 1100 8920 1180 {}
N 8920 1180 8920 1260 {}
N 8920 1260 8920 1440 {}
N 8920 1440 8920 1620 {}
N 8920 1620 8920 1740 {}
N 8920 1100 8980 1100 {}
N 8920 1260 8980 1260 {}
N 8920 1440 8980 1440 {}
N 8920 1620 8980 1620 {}
N 8920 1740 8980 1740 {}
N 8880 1180 8920 1180 {}
N 9880 1070 9880 1000 {}
N 9880 1100 9900 1100 {}
N 9900 1100 9900 1000 {}
N 9880 1130 9880 1180 {}
N 9880 1180 9880 1230 {}
N 9880 1180 10020 1180 {}
N 9880 1290 9880 1320 {}
N 9880 1260 9960 1260 {}
N 9880 1440 9960 1440 {}
N 10220 1440 10100 1440 {}
N 9880 1410 9880 1380 {}
N 9880 1380 10220 1380 {}
N 10220 1380 10420 1380 {}
N 10420 1380 10500 1380 {}
N 10220 1410 10220 1380 {}
N 10420 1410 10420 1380 {}
N 9880 1470 9880 1500 {}
N 9880 1500 10220 1500 {}
N 10220 1500 10220 1470 {}
N 10420 1470 10420 1800 {}
N 10420 1440 10440 1440 {}
N 10440 1440 10440 1800 {}
N 10260 1440 10320 1440 {}
N 10320 1440 10380 1440 {}
N 9880 1590 9880 1570 {}
N 9880 1570 9940 1570 {}
N 9880 1620 9900 1620 {}
N 9900 1620 9900 1570 {}
N 9880 1650 9880 1680 {}
N 9880 1680 9880 1710 {}
N 9880 1680 10320 1680 {}
N 10320 1680 10320 1440 {}
N 9880 1770 9880 1800 {}
N 9880 1740 9900 1740 {}
N 9900 1740 9900 1800 {}
N 9780 1100 9780 1180 {}
N 9780 1180 9780 1260 {}
N 9780 1260 9780 1440 {}
N 9780 1440 9780 1620 {}
N 9780 1620 9780 1740 {}
N 9780 1100 9840 1100 {}
N 9780 1260 9840 1260 {}
N 9780 1440 9840 1440 {}
N 9780 1620 9840 1620 {}
N 9780 1740 9840 1740 {}
N 9740 1180 9780 1180 {}
N 40 0 10260 0 {}
N 40 800 10360 800 {}
N 6300 1000 9900 1000 {}
N 6300 1800 10440 1800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 460 0 1 {name=Mr1 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=Mr2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 780 500 0 1 {name=Rref w=6.3u l=8.72u model=rppd body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=Mr3 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 1 {name=Mr4 l=8u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 100 0 0 {name=Msu1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 480 0 0 {name=Msu2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 1 {name=Msu3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 500 0 0 {name=Mcp l=2u w=10.7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 120 0 0 {name=Mfix l=2u w=396u ng=99 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 500 0 1 {name=Msw l=2u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3700 150 0 0 {name=Rsw w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 7720 120 0 0 {name=Mbc1 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7740 480 0 1 {name=Rbc w=2u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 7720 660 0 0 {name=Mbc2 l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 300 0 0 {name=Mv1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 300 0 1 {name=Mv2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 460 0 0 {name=Mv3 l=8u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 100 0 0 {name=Mv4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 100 0 1 {name=Mv5 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6140 200 0 0 {name=Mv6 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 120 0 0 {name=Mv7 l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6160 540 0 1 {name=Rvi w=2.2u l=24.2u model=rppd body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/cap_cmim.sym} 5760 130 2 0 {name=Cc model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6980 520 0 0 {name=Mdc l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 650 0 1 {name=Mds l=1u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 300 0 1 {name=Mo1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8820 300 0 0 {name=Mo2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8940 460 0 0 {name=Mo3 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9100 100 0 1 {name=Mo4 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8820 100 0 0 {name=Mo5 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9460 100 0 0 {name=Mo6 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8560 100 0 1 {name=Mo7 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8560 600 0 1 {name=Mo8 l=0.75u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9460 600 0 0 {name=Mo9 l=0.75u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 1740 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 1620 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 1260 0 0 {name=Mp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 1100 0 0 {name=Mu0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 1440 0 0 {name=Mc0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6960 1440 0 0 {name=Md0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 1740 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 1620 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 1260 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 1100 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 1440 0 0 {name=Mc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7820 1440 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8140 1740 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8140 1620 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8140 1260 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8140 1100 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8140 1440 0 0 {name=Mc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8680 1440 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 1740 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 1620 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 1260 0 0 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 1100 0 0 {name=Mu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 1440 0 0 {name=Mc3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9540 1440 0 0 {name=Md3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9860 1740 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9860 1620 0 0 {name=Mi4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9860 1260 0 0 {name=Mp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9860 1100 0 0 {name=Mu4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9860 1440 0 0 {name=Mc4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 1440 0 0 {name=Md4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9820 500 0 0 {name=Mkp l=8u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7220 650 0 0 {name=Mkn l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8060 520 0 0 {name=Mkc l=10u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10320 400 0 0 {name=Mks l=30u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 1 {name=Cnb model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 1440 2 0 {name=Mt0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7660 1440 2 0 {name=Mt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8520 1440 2 0 {name=Mt2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9380 1440 2 0 {name=Mt3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10240 1440 2 0 {name=Mt4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9660 400 0 0 {name=Rkp w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3240 300 0 0 {name=Rf w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 540 0 0 {name=Mcf l=10u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 300 2 1 {name=Mby l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=Mbt l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 500 0 1 {name=Cbt model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 500 0 0 {name=Mbs l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 500 0 0 {name=Mbr l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 1 {name=Mbn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=Mbip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=Mbin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 320 0 0 {name=Mfc l=0.5u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6540 320 0 1 {name=Mvc l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7720 320 0 0 {name=Mbcc l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 100 0 0 {name=Mcb1 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 300 0 0 {name=Mcb2 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 200 0 0 {name=Mkcp l=5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6140 360 0 0 {name=Mv6c l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mr4: returns about half of Iref to
Mr1; 8 um long for flicker, which
reaches Iref through Mr1 undivided} 110 60 0 0 0.2 0.2 {}
T {Mr3: mirror diode at 120 uA, 2 um long
as Mfix and Mbc1} 870 60 0 0 0.2 0.2 {}
T {Mr2: follower into Rref, weak inversion for headroom} 800 340 0 0 0.2 0.2 {}
T {Rref: 3 kOhm, sets Iref = 120 uA;
the core's current noise falls with
its current} 460 480 0 0 0.2 0.2 {}
T {Mr1: its Vgs, 0.37 V at 60 uA, is
forced across Rref; moderate
inversion keeps it within 0.35 to
0.38 V over the corners. Eight times
the old width and current for an
eighth of its noise power} 110 420 0 0 0.2 0.2 {}
T {Cnb: 1.5 pF, makes nb the dominant pole
of the reference core, which oscillates
at 20 MHz without it; a cmim, so its
value does not follow the level of nb} 1020 560 0 0 0.2 0.2 {}
T {Msu3: pulls na low while the reference rests at zero; wide
enough to pull the larger gates on na down within the
supply ramp} 880 130 0 0 0.2 0.2 {}
T {Msu1: start-up pull-up, 1 to 5 uA; at 10
um it turned Msu3 on about 10 ns later
in the supply ramp} 1530 60 0 0 0.2 0.2 {}
T {Msu2: turns the start-up off once nb
rises, which takes the core's own
current through Mr2. It sensed nc
before, and at ss, -40 C Msu3's pull on
na held nc at 0.28 V, below Msu2's
threshold, so the core stuck with nb at
the rail} 1530 460 0 0 0.2 0.2 {}
T {Mbt: charges Cbt once nb leaves the
rail. At ss, 105 C nb sits only 0.36 V
below vdda, so Mbt must outrun Mbs
there: the bypass opens about 0.7 us
(ff), 3 us (tt) and 15 us (ss) after the
core runs} 2020 60 0 0 0.2 0.2 {}
T {Mbr: holds the bypass closed
while the start-up runs,
against Mbt with nb still
low} 1980 570 0 0 0.2 0.2 {}
T {Mbs: small sink, so nbyp sits low
and the bypass closed at the
operating point of a stuck core,
where Mbt is off; 20 um long so that
it stays below Mbt at the operating
point at ss} 2200 570 0 0 0.2 0.2 {}
T {Cbt: 2.6 pF, bypass timer;
keeps the bypass closed
through the power-up at ff} 2460 400 0 0 0.2 0.2 {}
T {Mbip: inverter} 2820 80 0 0 0.2 0.2 {}
T {Mbin: inverter} 2820 340 0 0 0.2 0.2 {}
T {Mby: start-up bypass of Rf
with Mbn, so that vswf follows
vsw within a few ns while nbyp
is low; a PMOS alone passes
too little with vsw pulled
down in a stuck start} 2830 420 0 0 0.2 0.2 {}
T {Rf: about 650 kOhm, with Mcf a
pole near 40 kHz, far below
the loop bandwidth} 3050 380 0 0 0.2 0.2 {}
T {Mbn: NMOS half of the bypass} 3260 200 0 0 0.2 0.2 {}
T {Mcf: about 6 pF from vswf to
vdda in accumulation in its
own well, so vswf follows
vdda above the pole} 3400 500 0 0 0.2 0.2 {}
T {Rsw: about 3.6 kOhm, swing reference 0.47 V below vdda;
at 3.1 kOhm band 31 swung 0.36 V at ss against 0.4} 3730 200 0 0 0.2 0.2 {}
T {Msw: 16 x Mr1, 128 uA
through Rsw, so that vsw
with Mcf recovers within
300 ns of the stuck start
at ss} 3740 560 0 0 0.2 0.2 {}
T {Mcp: 2.6 x Mr1 for its
lower drain voltage, sinks
the pump reference 20 uA
for a 2 MHz loop with k
at 0.21 /V} 3940 560 0 0 0.2 0.2 {}
T {Mcb1: cascode gate line,
a diode from vdda so
that it follows vdda;
sized with Mcb2} 4430 40 0 0 0.2 0.2 {}
T {Mcb2: 30 uA from the
core into Mcb1; at 7.5 uA
ncp held the cascodes off
until 280 ns at ss} 4430 290 0 0 0.2 0.2 {}
T {Mkcp: decouples the
cascode gates to
vdda, about 3 pF} 4680 250 0 0 0.2 0.2 {}
T {Mv5: as Mv4} 5030 90 0 0 0.2 0.2 {}
T {Mv4: mirror load} 5620 90 0 0 0.2 0.2 {}
T {Mv1: input pair in weak
inversion, works down to vctrl
= 0.3 V} 4960 330 0 0 0.2 0.2 {}
T {Mv2: as Mv1} 5590 320 0 0 0.2 0.2 {}
T {Mv3: tail, 15 uA, so that the
pair slews the mirror gates on
nga within the power-up} 5440 430 0 0 0.2 0.2 {}
T {Cc: 3.2 pF to vdda beside the
mirror gates, the V-I loop's
dominant pole, so that nga follows
vdda above the loop's crossover} 5800 230 0 0 0.2 0.2 {}
T {Mv6: drives Rvi at 37
uA; 1 um long, because
the gates on nga set
the V-I loop's speed} 6250 170 0 0 0.2 0.2 {}
T {Mv6c: cascode of Mv6,
so that Mv6 and Mv7
see the same drain
voltage and the loop
does not move nga
against vdda; its well
on its source as Mfc} 6250 340 0 0 0.2 0.2 {}
T {Rvi: 15.8 kOhm, with Mfix gives Vfix =
2 V: k near 0.29 /V at mid-window, and
0.8 of mid-window at vctrl = 0} 5800 480 0 0 0.2 0.2 {}
T {Mv7: 3 x Mv6, copies 3 vctrl /
Rvi into the tail diode} 6560 170 0 0 0.2 0.2 {}
T {Mvc: cascode of Mv7, its
well on its source as Mfc} 6540 420 0 0 0.2 0.2 {}
T {Mfix: about 3 x Mr3 (370 uA), the
fixed part of the unit current,
keeps the ring above 0.8 of
mid-window at vctrl = 0; width
trimmed so each band keeps its
tail current} 6920 80 0 0 0.2 0.2 {}
T {Mfc: cascode of Mfix, so that vdda
does not reach vbn through Mfix's
drain. Its well is on its source:
a well at vdda would couple vdda
into vbn through the drain
junction} 6920 250 0 0 0.2 0.2 {}
T {Mdc: 24 tail cascode fingers,
like the cell's cascodes} 6700 550 0 0 0.2 0.2 {}
T {Mds: 24 tail source fingers of 2 um
at 490 uA, so each tail unit of two
fingers carries 40 uA; its noise
reaches every tail. Length and
finger width match the tails,
because any other changes k} 6700 610 0 0 0.2 0.2 {}
T {Mkn: vbn decap, about 4 pF; with
the diode at four times its gm,
vbn's pole sits at four times its
old frequency, which vctrl's path
needs (phase_margin at ss)} 7330 600 0 0 0.2 0.2 {}
T {Mbc1: Mr3's size (120 uA), low
impedance so that vbc and its
decap settle within the
power-up} 7830 80 0 0 0.2 0.2 {}
T {Mbcc: cascode of Mbc1, its
well on its source as Mfc} 7830 290 0 0 0.2 0.2 {}
T {Rbc: 1.4 kOhm, gives the tail
sources about 0.14 V of Vds} 7770 530 0 0 0.2 0.2 {}
T {Mbc2: eight tail fingers at
120 uA, near the unit density} 7830 630 0 0 0.2 0.2 {}
T {Mkc: vbc decap, about 16 pF;
vbc is about 3 kOhm, and the
ring's cascode gates couple
the cells' supply ripple
into it} 8170 470 0 0 0.2 0.2 {}
T {Mo7: as Mo6} 8430 170 0 0 0.2 0.2 {}
T {Mo5: as Mo4} 8860 180 0 0 0.2 0.2 {}
T {Mo4: mirror diode, wide so the pair
keeps its Vds at ss; 0.75 um long
for its flicker, which the mirrors
pass to vbp undivided. At 1 um the
mirror poles left 59 deg at ff in
band 0} 9200 130 0 0 0.2 0.2 {}
T {Mo6: sources into vbp} 9570 90 0 0 0.2 0.2 {}
T {Mo2: as Mo1, on the filtered swing
reference} 8600 330 0 0 0.2 0.2 {}
T {Mo1: input pair, 40 um2 so
that its flicker stays small
beside the replica cells; at 4
um long its own pole took 6
deg of margin} 9280 280 0 0 0.2 0.2 {}
T {Mo3: tail, about 60 uA; the
replica loop crosses near 35
MHz at ss, which keeps the
zero in the vctrl path high} 9040 420 0 0 0.2 0.2 {}
T {Mo8: mirror diode,
wide so Mo9 stays
saturated with vbp
near 0.1 V} 8400 660 0 0 0.2 0.2 {}
T {Mo9: sinks from vbp} 9570 590 0 0 0.2 0.2 {}
T {Rkp: about 650 Ohm, with
Mkp a zero near 33 MHz;
at 1.2 kOhm the ff loop
crosses higher and loses
margin in band 0} 9500 330 0 0 0.2 0.2 {}
T {Mkp: vbp decap to vdda through
Rkp, about 7.5 pF, so that the
loads' VSG follows vdda at 20 MHz;
27 ps of supply jitter at ss against
31 ps at 5 pF; 10 pF slowed the
power-up at ss to 1.9% of the 2%} 9990 450 0 0 0.2 0.2 {}
T {Mks: supply decap, about 17 pF} 10430 390 0 0 0.2 0.2 {}
T {Mu0: turns the load line off} 6530 1090 0 0 0.2 0.2 {}
T {Mp0: passes vbp to the load line} 6570 1250 0 0 0.2 0.2 {}
T {Mc0: passes vbc to the cascode line} 6530 1520 0 0 0.2 0.2 {}
T {Mt0: PMOS half of the pass gate; the NMOS
alone turns off once the starting ring pumps
vbc0 above vbc} 6600 1300 0 0 0.2 0.2 {}
T {Md0: grounds the
cascode line} 7070 1430 0 0 0.2 0.2 {}
T {Mi0p: inverter} 6530 1610 0 0 0.2 0.2 {}
T {Mi0n: inverter} 6530 1730 0 0 0.2 0.2 {}
T {Mu1: turns the load line off} 7390 1090 0 0 0.2 0.2 {}
T {Mp1: passes vbp to the load line} 7430 1250 0 0 0.2 0.2 {}
T {Mc1: passes vbc to the cascode line} 7390 1520 0 0 0.2 0.2 {}
T {Mt1: PMOS half of the pass gate; the NMOS
alone turns off once the starting ring pumps
vbc1 above vbc} 7460 1300 0 0 0.2 0.2 {}
T {Md1: grounds the
cascode line} 7930 1430 0 0 0.2 0.2 {}
T {Mi1p: inverter} 7390 1610 0 0 0.2 0.2 {}
T {Mi1n: inverter} 7390 1730 0 0 0.2 0.2 {}
T {Mu2: turns the load line off} 8250 1090 0 0 0.2 0.2 {}
T {Mp2: passes vbp to the load line} 8290 1250 0 0 0.2 0.2 {}
T {Mc2: passes vbc to the cascode line} 8250 1520 0 0 0.2 0.2 {}
T {Mt2: PMOS half of the pass gate; the NMOS
alone turns off once the starting ring pumps
vbc2 above vbc} 8320 1300 0 0 0.2 0.2 {}
T {Md2: grounds the
cascode line} 8790 1430 0 0 0.2 0.2 {}
T {Mi2p: inverter} 8250 1610 0 0 0.2 0.2 {}
T {Mi2n: inverter} 8250 1730 0 0 0.2 0.2 {}
T {Mu3: turns the load line off} 9110 1090 0 0 0.2 0.2 {}
T {Mp3: passes vbp to the load line} 9150 1250 0 0 0.2 0.2 {}
T {Mc3: passes vbc to the cascode line} 9110 1520 0 0 0.2 0.2 {}
T {Mt3: PMOS half of the pass gate; the NMOS
alone turns off once the starting ring pumps
vbc3 above vbc} 9180 1300 0 0 0.2 0.2 {}
T {Md3: grounds the
cascode line} 9650 1430 0 0 0.2 0.2 {}
T {Mi3p: inverter} 9110 1610 0 0 0.2 0.2 {}
T {Mi3n: inverter} 9110 1730 0 0 0.2 0.2 {}
T {Mu4: turns the load line off} 9970 1090 0 0 0.2 0.2 {}
T {Mp4: passes vbp to the load line} 10010 1250 0 0 0.2 0.2 {}
T {Mc4: passes vbc to the cascode line} 9970 1520 0 0 0.2 0.2 {}
T {Mt4: PMOS half of the pass gate; the NMOS
alone turns off once the starting ring pumps
vbc4 above vbc} 10040 1300 0 0 0.2 0.2 {}
T {Md4: grounds the
cascode line} 10510 1430 0 0 0.2 0.2 {}
T {Mi4p: inverter} 9970 1610 0 0 0.2 0.2 {}
T {Mi4n: inverter} 9970 1730 0 0 0.2 0.2 {}
C {lab_wire.sym} 580 100 0 0 {name=l1 lab=na}
C {lab_pin.sym} 840 300 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 620 460 0 0 {name=l3 lab=nc}
C {lab_wire.sym} 420 220 3 0 {name=l4 lab=nb}
C {lab_pin.sym} 1240 320 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 1340 100 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 1440 180 3 0 {name=l7 lab=nsu}
C {lab_pin.sym} 2080 500 0 0 {name=l8 lab=nc}
C {lab_wire.sym} 2060 200 0 0 {name=l9 lab=nbyp}
C {lab_pin.sym} 3120 300 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 3400 300 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 3120 360 0 0 {name=l12 lab=vswf}
C {lab_wire.sym} 3120 240 0 0 {name=l13 lab=vsw}
C {lab_wire.sym} 2800 600 3 0 {name=l14 lab=nbypn}
C {lab_pin.sym} 3220 540 0 0 {name=l15 lab=vdda}
C {lab_wire.sym} 3800 500 0 0 {name=l16 lab=nc}
C {lab_pin.sym} 4260 300 0 0 {name=l17 lab=nc}
C {lab_wire.sym} 4460 200 0 0 {name=l18 lab=ncp}
C {lab_wire.sym} 5330 100 0 0 {name=l19 lab=nge}
C {lab_wire.sym} 5360 300 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 5260 380 0 0 {name=l21 lab=nvt}
C {lab_pin.sym} 5280 460 0 0 {name=l22 lab=nc}
C {lab_wire.sym} 5260 200 0 0 {name=l23 lab=nga}
C {lab_wire.sym} 6160 270 3 0 {name=l24 lab=nv6}
C {lab_pin.sym} 6080 360 0 0 {name=l25 lab=ncp}
C {lab_wire.sym} 5860 460 0 0 {name=l26 lab=nx}
C {lab_wire.sym} 6520 220 3 0 {name=l27 lab=nv7}
C {lab_pin.sym} 6740 120 0 0 {name=l28 lab=na}
C {lab_wire.sym} 6820 220 3 0 {name=l29 lab=nfx}
C {lab_wire.sym} 6660 320 0 0 {name=l30 lab=ncp}
C {lab_pin.sym} 6920 520 0 0 {name=l31 lab=vbc}
C {lab_pin.sym} 7080 520 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 7000 590 3 0 {name=l33 lab=ndd}
C {lab_pin.sym} 7660 120 0 0 {name=l34 lab=na}
C {lab_wire.sym} 7740 220 3 0 {name=l35 lab=nbc1}
C {lab_pin.sym} 7660 320 0 0 {name=l36 lab=ncp}
C {lab_wire.sym} 7740 550 3 0 {name=l37 lab=nbc}
C {lab_wire.sym} 8660 100 0 0 {name=l38 lab=no2}
C {lab_wire.sym} 9300 100 0 0 {name=l39 lab=no1}
C {lab_pin.sym} 8760 300 0 0 {name=l40 lab=vswf}
C {lab_wire.sym} 8960 300 0 0 {name=l41 lab=vss}
C {lab_wire.sym} 8900 380 0 0 {name=l42 lab=not}
C {lab_pin.sym} 8880 460 0 0 {name=l43 lab=nc}
C {lab_wire.sym} 8540 400 3 0 {name=l44 lab=no3}
C {lab_wire.sym} 9660 460 3 0 {name=l45 lab=nkp}
C {lab_pin.sym} 6440 1320 3 0 {name=l46 lab=vbp}
C {lab_pin.sym} 6520 1260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 6520 1440 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 6660 1440 0 0 {name=l49 lab=vdda}
C {lab_wire.sym} 6600 1500 0 0 {name=l50 lab=vbc}
C {lab_pin.sym} 6500 1570 0 1 {name=l51 lab=vdda}
C {lab_wire.sym} 6880 1560 3 0 {name=l52 lab=nbb0}
C {lab_pin.sym} 7300 1320 3 0 {name=l53 lab=vbp}
C {lab_pin.sym} 7380 1260 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 7380 1440 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 7520 1440 0 0 {name=l56 lab=vdda}
C {lab_wire.sym} 7460 1500 0 0 {name=l57 lab=vbc}
C {lab_pin.sym} 7360 1570 0 1 {name=l58 lab=vdda}
C {lab_wire.sym} 7740 1560 3 0 {name=l59 lab=nbb1}
C {lab_pin.sym} 8160 1320 3 0 {name=l60 lab=vbp}
C {lab_pin.sym} 8240 1260 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 8240 1440 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 8380 1440 0 0 {name=l63 lab=vdda}
C {lab_wire.sym} 8320 1500 0 0 {name=l64 lab=vbc}
C {lab_pin.sym} 8220 1570 0 1 {name=l65 lab=vdda}
C {lab_wire.sym} 8600 1560 3 0 {name=l66 lab=nbb2}
C {lab_pin.sym} 9020 1320 3 0 {name=l67 lab=vbp}
C {lab_pin.sym} 9100 1260 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 9100 1440 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 9240 1440 0 0 {name=l70 lab=vdda}
C {lab_wire.sym} 9180 1500 0 0 {name=l71 lab=vbc}
C {lab_pin.sym} 9080 1570 0 1 {name=l72 lab=vdda}
C {lab_wire.sym} 9460 1560 3 0 {name=l73 lab=nbb3}
C {lab_pin.sym} 9880 1320 3 0 {name=l74 lab=vbp}
C {lab_pin.sym} 9960 1260 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 9960 1440 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 10100 1440 0 0 {name=l77 lab=vdda}
C {lab_wire.sym} 10040 1500 0 0 {name=l78 lab=vbc}
C {lab_pin.sym} 9940 1570 0 1 {name=l79 lab=vdda}
C {lab_wire.sym} 10320 1560 3 0 {name=l80 lab=nbb4}
C {lab_pin.sym} 6300 1000 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 6300 1800 0 0 {name=l82 lab=vss}
C {ipin.sym} 5020 300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 6300 1180 0 0 {name=p2 lab=b0}
C {ipin.sym} 7160 1180 0 0 {name=p3 lab=b1}
C {ipin.sym} 8020 1180 0 0 {name=p4 lab=b2}
C {ipin.sym} 8880 1180 0 0 {name=p5 lab=b3}
C {ipin.sym} 9740 1180 0 0 {name=p6 lab=b4}
C {ipin.sym} 9200 300 2 0 {name=p23 lab=nrep}
C {opin.sym} 7300 400 0 0 {name=p7 lab=vbn}
C {opin.sym} 8220 400 0 0 {name=p8 lab=vbc}
C {opin.sym} 7060 1380 0 0 {name=p9 lab=vbc0}
C {opin.sym} 7920 1380 0 0 {name=p10 lab=vbc1}
C {opin.sym} 8780 1380 0 0 {name=p11 lab=vbc2}
C {opin.sym} 9640 1380 0 0 {name=p12 lab=vbc3}
C {opin.sym} 10500 1380 0 0 {name=p13 lab=vbc4}
C {opin.sym} 9840 300 0 0 {name=p14 lab=vbp}
C {opin.sym} 6580 1180 0 0 {name=p15 lab=vbp0}
C {opin.sym} 7440 1180 0 0 {name=p16 lab=vbp1}
C {opin.sym} 8300 1180 0 0 {name=p17 lab=vbp2}
C {opin.sym} 9160 1180 0 0 {name=p18 lab=vbp3}
C {opin.sym} 10020 1180 0 0 {name=p19 lab=vbp4}
C {iopin.sym} 3940 400 0 0 {name=p20 lab=ibcp}
C {iopin.sym} 40 0 0 1 {name=p21 lab=vdda}
C {iopin.sym} 40 800 0 1 {name=p22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 9400 470 0 0 {name=Cm model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
N 9400 440 9400 420 {}
N 9400 420 9480 420 {}
N 9400 500 9400 540 {}
N 9400 540 9200 540 {}
N 9200 540 9200 300 {}
T {Cm: about 1.5 pF across the
replica loads, splits the poles of
vbp and nrep; 64 deg at ss, -40 C in
band 0, against 17 deg without it} 9420 480 0 0 0.2 0.2 {}
