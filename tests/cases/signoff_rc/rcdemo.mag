magic
tech sky130A
timestamp 1797497063
<< checkpaint >>
rect -730 -730 2030 1530
<< pwell >>
rect -100 -100 1400 900
<< mvnmos >>
rect 125 0 175 100
<< mvndiff >>
rect 0 60 125 100
rect 0 30 30 60
rect 60 30 125 60
rect 0 0 125 30
rect 175 60 300 100
rect 175 30 240 60
rect 270 30 300 60
rect 175 0 300 30
<< mvndiffc >>
rect 30 30 60 60
rect 240 30 270 60
<< mvpsubdiff >>
rect 1200 60 1300 100
rect 1200 30 1230 60
rect 1260 30 1300 60
rect 1200 0 1300 30
<< mvpsubdiffcont >>
rect 1230 30 1260 60
<< poly >>
rect 125 200 175 220
rect 125 170 135 200
rect 165 170 175 200
rect 125 100 175 170
rect 125 -30 175 0
<< polycont >>
rect 135 170 165 200
<< ndiode >>
rect 500 230 1000 500
rect 500 200 700 230
rect 730 200 1000 230
rect 500 0 1000 200
<< ndiodec >>
rect 700 200 730 230
<< locali >>
rect 20 60 70 800
rect 130 200 170 600
rect 130 170 135 200
rect 165 170 170 200
rect 690 230 740 240
rect 690 200 700 230
rect 730 200 740 230
rect 690 190 740 200
rect 130 165 170 170
rect 20 30 30 60
rect 60 30 70 60
rect 20 20 70 30
rect 230 60 280 70
rect 230 30 240 60
rect 270 30 280 60
rect 230 20 280 30
rect 1220 60 1270 300
rect 1220 30 1230 60
rect 1260 30 1270 60
rect 1220 20 1270 30
<< viali >>
rect 700 200 720 220
rect 245 35 265 55
<< metal1 >>
rect 690 220 750 240
rect 690 200 700 220
rect 720 200 750 220
rect 690 65 750 200
rect 235 55 750 65
rect 235 35 245 55
rect 265 35 750 55
rect 235 25 750 35
<< labels >>
rlabel locali 45 750 46 751 0 d
port 1 nsew
rlabel locali 150 550 151 551 0 g
port 2 nsew
rlabel metal1 720 100 721 101 0 s
port 3 nsew
rlabel locali 1245 250 1246 251 0 vss
port 4 nsew
<< end >>
