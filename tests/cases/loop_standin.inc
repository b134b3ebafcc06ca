* TWO-POLE STAND-IN FOR A BOOSTER LOOP
* Test input only: the nets and sources that the loop measurement expects,
* around a linear booster whose loop gain is known in closed form,
*   T(s) = gm m R1 / (1 + s R1 c1) * RM / (R2 + RM) / (1 + s C2 (R2 || RM)),
* with m = 1 + kc v(UPPER) and RM the 100 kOhm load on MAIN. TAP is held by its
* own source and the booster draws no input current, so k = 0 and T is the
* whole loop gain. gm, kc and c1 come from the test deck.
VTAP tap_src 0 0.45
RTAP tap_src tap 1k
VINJ btap tap DC 0 AC 1
IINJ 0 main DC 0 AC 0
BG 0 n1 i={gm}*(v(btap)-v(main))*(1+{kc}*v(upper))
R1 n1 0 3meg
C1 n1 0 {c1}
E2 n2 0 n1 0 1
R2 n2 main 1k
C2 main 0 150p
RM main 0 100k
