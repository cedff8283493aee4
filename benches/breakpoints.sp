* clkgen's delay stages switch nodes of a few fF, whose charge lies far below ngspice's default chgtol, so
* without help the step control lets one long step take a whole phase edge, and Newton can fail in it
* ("timestep too small" at iref, doc/failures.md). The corners of these sources, each on a node of its own
* and tied to nothing else, hold the step at 25 ns or less where clkgen's late delays and gaps end at every
* corner: every 10 ns through the supply ramp, and every 25 ns from 40 to 340 ns after the pd release and
* after each clk edge. A deck that includes this file gives tclk, trel and tclkdelay, the time of the first
* clk edge.
vbpramp bpramp 0 pwl(0 0 10n 1m 20n 0 30n 1m 40n 0 50n 1m 60n 0 70n 1m 80n 0 90n 1m 100n 0 110n 1m 120n 0
+ 130n 1m 140n 0 150n 1m 160n 0 170n 1m 180n 0 190n 1m 200n 0 210n 1m 220n 0 230n 1m 240n 0 250n 1m 260n 0
+ 270n 1m 280n 0 290n 1m 300n 0 310n 1m 320n 0 330n 1m 340n 0 350n 1m 360n 0 370n 1m 380n 0 390n 1m 400n 0
+ 410n 1m 420n 0 430n 1m 440n 0 450n 1m 460n 0 470n 1m 480n 0 490n 1m 500n 0 510n 1m 520n 0 530n 1m 540n 0
+ 550n 1m 560n 0 570n 1m 580n 0 590n 1m 600n 0 610n 1m 620n 0 630n 1m 640n 0 650n 1m 660n 0 670n 1m 680n 0
+ 690n 1m 700n 0 710n 1m 720n 0 730n 1m 740n 0 750n 1m 760n 0 770n 1m 780n 0 790n 1m 800n 0 810n 1m 820n 0
+ 830n 1m 840n 0 850n 1m 860n 0 870n 1m 880n 0 890n 1m 900n 0 910n 1m 920n 0 930n 1m 940n 0 950n 1m 960n 0
+ 970n 1m 980n 0 990n 1m 1000n 0 1010n 1m 1020n 0 1030n 1m 1040n 0 1050n 1m 1060n 0 1070n 1m 1080n 0 1090n 1m
+ 1100n 0)
rbpramp bpramp 0 1meg
vbprelease bprelease 0 pwl(0 0 {trel+40n} 0 {trel+65n} 1m {trel+90n} 0 {trel+115n} 1m {trel+140n} 0
+ {trel+165n} 1m {trel+190n} 0 {trel+215n} 1m {trel+240n} 0 {trel+265n} 1m {trel+290n} 0 {trel+315n} 1m
+ {trel+340n} 0)
rbprelease bprelease 0 1meg
vbpclk bpclk 0 pwl(0 0 40n 0 65n 1m 90n 0 115n 1m 140n 0 165n 1m 190n 0 215n 1m 240n 0 265n 1m 290n 0 315n 1m
+ 340n 0 {tclk/2} 0 r=0 td={tclkdelay})
rbpclk bpclk 0 1meg
