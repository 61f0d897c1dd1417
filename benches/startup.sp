Pirvel start-up from enable through the conversion control

* =============================================================================
* startup.sp  Enable to first settled code, control in d_cosim
* =============================================================================

.include ../spice/pv_line.spice
.include ../spice/pv_afe.spice
.include ../spice/pv_ctrl.spice

.option method=gear reltol=1e-4 klu

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd     vdd     0      {vdd}
Vss     vss     0      0
Rsupply vdd     vsup   1
Lsupply vsup    vddm   1n

* The switched supply starts discharged, as after a long power-down or at
* power-on, which is the slowest start the header can see.
.ic v(xafe.vvdd)=0

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* en rises at 4 ns and the clock edges fall on 5 ns + k 10 ns, so edge 1 arms.
* A 250 ps event follows every clock edge by 2 ns up to 57 ns. Events that
* meet LRST or a busy line are not converted, and none is in flight at an
* arming edge. Two more events wait for ready, which is back by 150 ns at
* every corner: one at 157 ns and a settled one at 247 ns.
Vclk    clk_s   0      pulse(0 {vdd} 4.95n 30p 30p 4.97n 10n)
Vrst    rst_s   0      pwl(0 0 1n 0 1.03n {vdd})
Ven     en_s    0      pwl(0 0 4n 0 4.03n {vdd})
Vstart  start_s 0      pwl(0 0
+ 7n 0  7.03n {vdd}  9n {vdd}  9.03n 0
+ 17n 0  17.03n {vdd}  19n {vdd}  19.03n 0
+ 27n 0  27.03n {vdd}  29n {vdd}  29.03n 0
+ 37n 0  37.03n {vdd}  39n {vdd}  39.03n 0
+ 47n 0  47.03n {vdd}  49n {vdd}  49.03n 0
+ 57n 0  57.03n {vdd}  59n {vdd}  59.03n 0
+ 157n 0  157.03n {vdd}  159n {vdd}  159.03n 0
+ 247n 0  247.03n {vdd}  249n {vdd}  249.03n 0)
Vstop   stop_s  0      pwl(0 0
+ 7.25n 0  7.28n {vdd}  9.25n {vdd}  9.28n 0
+ 17.25n 0  17.28n {vdd}  19.25n {vdd}  19.28n 0
+ 27.25n 0  27.28n {vdd}  29.25n {vdd}  29.28n 0
+ 37.25n 0  37.28n {vdd}  39.25n {vdd}  39.28n 0
+ 47.25n 0  47.28n {vdd}  49.25n {vdd}  49.28n 0
+ 57.25n 0  57.28n {vdd}  59.25n {vdd}  59.28n 0
+ 157.25n 0  157.28n {vdd}  159.25n {vdd}  159.28n 0
+ 247.25n 0  247.28n {vdd}  249.25n {vdd}  249.28n 0)
Xbclk   CLK     clk_s   vdd vss sg13g2_buf_1
Xbrst   RST_N   rst_s   vdd vss sg13g2_buf_1
Xben    EN      en_s    vdd vss sg13g2_buf_1
Xbstart START   start_s vdd vss sg13g2_buf_1
Xbstop  STOP    stop_s  vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Macro and control
* -----------------------------------------------------------------------------
Xafe vddm vss PD ARM_START ARM_STOP START STOP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE pv_afe
Xctrl CLK RST_N EN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE PD ARM_START ARM_STOP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ OVERFLOW VALID READY vdd vss pv_ctrl

* Timer inputs, one kit inverter each
Xlcode0 code_n0    CODE0    vdd vss sg13g2_inv_1
Xlcode1 code_n1    CODE1    vdd vss sg13g2_inv_1
Xlcode2 code_n2    CODE2    vdd vss sg13g2_inv_1
Xlcode3 code_n3    CODE3    vdd vss sg13g2_inv_1
Xlcode4 code_n4    CODE4    vdd vss sg13g2_inv_1
Xlcode5 code_n5    CODE5    vdd vss sg13g2_inv_1
Xlover  overflow_n OVERFLOW vdd vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* Step control
* -----------------------------------------------------------------------------
* Corners every 20 ps are breakpoints, so they hold the step at 20 ps for 4 ns
* after each event, while a 250 ps conversion freezes at every corner, and let
* it grow to 1 ns elsewhere. The lines need that step for their codes to agree
* with the line bench.
Vcomb   comb    0      pwl(
+ 0 0  6.80n 0  6.82n 1  6.84n 0  6.86n 1  6.88n 0  6.90n 1  6.92n 0
+ 6.94n 1  6.96n 0  6.98n 1  7.00n 0  7.02n 1  7.04n 0  7.06n 1  7.08n 0
+ 7.10n 1  7.12n 0  7.14n 1  7.16n 0  7.18n 1  7.20n 0  7.22n 1  7.24n 0
+ 7.26n 1  7.28n 0  7.30n 1  7.32n 0  7.34n 1  7.36n 0  7.38n 1  7.40n 0
+ 7.42n 1  7.44n 0  7.46n 1  7.48n 0  7.50n 1  7.52n 0  7.54n 1  7.56n 0
+ 7.58n 1  7.60n 0  7.62n 1  7.64n 0  7.66n 1  7.68n 0  7.70n 1  7.72n 0
+ 7.74n 1  7.76n 0  7.78n 1  7.80n 0  7.82n 1  7.84n 0  7.86n 1  7.88n 0
+ 7.90n 1  7.92n 0  7.94n 1  7.96n 0  7.98n 1  8.00n 0  8.02n 1  8.04n 0
+ 8.06n 1  8.08n 0  8.10n 1  8.12n 0  8.14n 1  8.16n 0  8.18n 1  8.20n 0
+ 8.22n 1  8.24n 0  8.26n 1  8.28n 0  8.30n 1  8.32n 0  8.34n 1  8.36n 0
+ 8.38n 1  8.40n 0  8.42n 1  8.44n 0  8.46n 1  8.48n 0  8.50n 1  8.52n 0
+ 8.54n 1  8.56n 0  8.58n 1  8.60n 0  8.62n 1  8.64n 0  8.66n 1  8.68n 0
+ 8.70n 1  8.72n 0  8.74n 1  8.76n 0  8.78n 1  8.80n 0  8.82n 1  8.84n 0
+ 8.86n 1  8.88n 0  8.90n 1  8.92n 0  8.94n 1  8.96n 0  8.98n 1  9.00n 0
+ 9.02n 1  9.04n 0  9.06n 1  9.08n 0  9.10n 1  9.12n 0  9.14n 1  9.16n 0
+ 9.18n 1  9.20n 0  9.22n 1  9.24n 0  9.26n 1  9.28n 0  9.30n 1  9.32n 0
+ 9.34n 1  9.36n 0  9.38n 1  9.40n 0  9.42n 1  9.44n 0  9.46n 1  9.48n 0
+ 9.50n 1  9.52n 0  9.54n 1  9.56n 0  9.58n 1  9.60n 0  9.62n 1  9.64n 0
+ 9.66n 1  9.68n 0  9.70n 1  9.72n 0  9.74n 1  9.76n 0  9.78n 1  9.80n 0
+ 9.82n 1  9.84n 0  9.86n 1  9.88n 0  9.90n 1  9.92n 0  9.94n 1  9.96n 0
+ 9.98n 1  10.00n 0  10.02n 1  10.04n 0  10.06n 1  10.08n 0  10.10n 1  10.12n 0
+ 10.14n 1  10.16n 0  10.18n 1  10.20n 0  10.22n 1  10.24n 0  10.26n 1  10.28n 0
+ 10.30n 1  10.32n 0  10.34n 1  10.36n 0  10.38n 1  10.40n 0  10.42n 1  10.44n 0
+ 10.46n 1  10.48n 0  10.50n 1  10.52n 0  10.54n 1  10.56n 0  10.58n 1  10.60n 0
+ 10.62n 1  10.64n 0  10.66n 1  10.68n 0  10.70n 1  10.72n 0  10.74n 1  10.76n 0
+ 10.78n 1  10.80n 0  10.82n 1  10.84n 0  10.86n 1  10.88n 0  10.90n 1  10.92n 0
+ 10.94n 1  10.96n 0  10.98n 1  11.00n 0  16.80n 0  16.82n 1  16.84n 0  16.86n 1
+ 16.88n 0  16.90n 1  16.92n 0  16.94n 1  16.96n 0  16.98n 1  17.00n 0  17.02n 1
+ 17.04n 0  17.06n 1  17.08n 0  17.10n 1  17.12n 0  17.14n 1  17.16n 0  17.18n 1
+ 17.20n 0  17.22n 1  17.24n 0  17.26n 1  17.28n 0  17.30n 1  17.32n 0  17.34n 1
+ 17.36n 0  17.38n 1  17.40n 0  17.42n 1  17.44n 0  17.46n 1  17.48n 0  17.50n 1
+ 17.52n 0  17.54n 1  17.56n 0  17.58n 1  17.60n 0  17.62n 1  17.64n 0  17.66n 1
+ 17.68n 0  17.70n 1  17.72n 0  17.74n 1  17.76n 0  17.78n 1  17.80n 0  17.82n 1
+ 17.84n 0  17.86n 1  17.88n 0  17.90n 1  17.92n 0  17.94n 1  17.96n 0  17.98n 1
+ 18.00n 0  18.02n 1  18.04n 0  18.06n 1  18.08n 0  18.10n 1  18.12n 0  18.14n 1
+ 18.16n 0  18.18n 1  18.20n 0  18.22n 1  18.24n 0  18.26n 1  18.28n 0  18.30n 1
+ 18.32n 0  18.34n 1  18.36n 0  18.38n 1  18.40n 0  18.42n 1  18.44n 0  18.46n 1
+ 18.48n 0  18.50n 1  18.52n 0  18.54n 1  18.56n 0  18.58n 1  18.60n 0  18.62n 1
+ 18.64n 0  18.66n 1  18.68n 0  18.70n 1  18.72n 0  18.74n 1  18.76n 0  18.78n 1
+ 18.80n 0  18.82n 1  18.84n 0  18.86n 1  18.88n 0  18.90n 1  18.92n 0  18.94n 1
+ 18.96n 0  18.98n 1  19.00n 0  19.02n 1  19.04n 0  19.06n 1  19.08n 0  19.10n 1
+ 19.12n 0  19.14n 1  19.16n 0  19.18n 1  19.20n 0  19.22n 1  19.24n 0  19.26n 1
+ 19.28n 0  19.30n 1  19.32n 0  19.34n 1  19.36n 0  19.38n 1  19.40n 0  19.42n 1
+ 19.44n 0  19.46n 1  19.48n 0  19.50n 1  19.52n 0  19.54n 1  19.56n 0  19.58n 1
+ 19.60n 0  19.62n 1  19.64n 0  19.66n 1  19.68n 0  19.70n 1  19.72n 0  19.74n 1
+ 19.76n 0  19.78n 1  19.80n 0  19.82n 1  19.84n 0  19.86n 1  19.88n 0  19.90n 1
+ 19.92n 0  19.94n 1  19.96n 0  19.98n 1  20.00n 0  20.02n 1  20.04n 0  20.06n 1
+ 20.08n 0  20.10n 1  20.12n 0  20.14n 1  20.16n 0  20.18n 1  20.20n 0  20.22n 1
+ 20.24n 0  20.26n 1  20.28n 0  20.30n 1  20.32n 0  20.34n 1  20.36n 0  20.38n 1
+ 20.40n 0  20.42n 1  20.44n 0  20.46n 1  20.48n 0  20.50n 1  20.52n 0  20.54n 1
+ 20.56n 0  20.58n 1  20.60n 0  20.62n 1  20.64n 0  20.66n 1  20.68n 0  20.70n 1
+ 20.72n 0  20.74n 1  20.76n 0  20.78n 1  20.80n 0  20.82n 1  20.84n 0  20.86n 1
+ 20.88n 0  20.90n 1  20.92n 0  20.94n 1  20.96n 0  20.98n 1  21.00n 0  26.80n 0
+ 26.82n 1  26.84n 0  26.86n 1  26.88n 0  26.90n 1  26.92n 0  26.94n 1  26.96n 0
+ 26.98n 1  27.00n 0  27.02n 1  27.04n 0  27.06n 1  27.08n 0  27.10n 1  27.12n 0
+ 27.14n 1  27.16n 0  27.18n 1  27.20n 0  27.22n 1  27.24n 0  27.26n 1  27.28n 0
+ 27.30n 1  27.32n 0  27.34n 1  27.36n 0  27.38n 1  27.40n 0  27.42n 1  27.44n 0
+ 27.46n 1  27.48n 0  27.50n 1  27.52n 0  27.54n 1  27.56n 0  27.58n 1  27.60n 0
+ 27.62n 1  27.64n 0  27.66n 1  27.68n 0  27.70n 1  27.72n 0  27.74n 1  27.76n 0
+ 27.78n 1  27.80n 0  27.82n 1  27.84n 0  27.86n 1  27.88n 0  27.90n 1  27.92n 0
+ 27.94n 1  27.96n 0  27.98n 1  28.00n 0  28.02n 1  28.04n 0  28.06n 1  28.08n 0
+ 28.10n 1  28.12n 0  28.14n 1  28.16n 0  28.18n 1  28.20n 0  28.22n 1  28.24n 0
+ 28.26n 1  28.28n 0  28.30n 1  28.32n 0  28.34n 1  28.36n 0  28.38n 1  28.40n 0
+ 28.42n 1  28.44n 0  28.46n 1  28.48n 0  28.50n 1  28.52n 0  28.54n 1  28.56n 0
+ 28.58n 1  28.60n 0  28.62n 1  28.64n 0  28.66n 1  28.68n 0  28.70n 1  28.72n 0
+ 28.74n 1  28.76n 0  28.78n 1  28.80n 0  28.82n 1  28.84n 0  28.86n 1  28.88n 0
+ 28.90n 1  28.92n 0  28.94n 1  28.96n 0  28.98n 1  29.00n 0  29.02n 1  29.04n 0
+ 29.06n 1  29.08n 0  29.10n 1  29.12n 0  29.14n 1  29.16n 0  29.18n 1  29.20n 0
+ 29.22n 1  29.24n 0  29.26n 1  29.28n 0  29.30n 1  29.32n 0  29.34n 1  29.36n 0
+ 29.38n 1  29.40n 0  29.42n 1  29.44n 0  29.46n 1  29.48n 0  29.50n 1  29.52n 0
+ 29.54n 1  29.56n 0  29.58n 1  29.60n 0  29.62n 1  29.64n 0  29.66n 1  29.68n 0
+ 29.70n 1  29.72n 0  29.74n 1  29.76n 0  29.78n 1  29.80n 0  29.82n 1  29.84n 0
+ 29.86n 1  29.88n 0  29.90n 1  29.92n 0  29.94n 1  29.96n 0  29.98n 1  30.00n 0
+ 30.02n 1  30.04n 0  30.06n 1  30.08n 0  30.10n 1  30.12n 0  30.14n 1  30.16n 0
+ 30.18n 1  30.20n 0  30.22n 1  30.24n 0  30.26n 1  30.28n 0  30.30n 1  30.32n 0
+ 30.34n 1  30.36n 0  30.38n 1  30.40n 0  30.42n 1  30.44n 0  30.46n 1  30.48n 0
+ 30.50n 1  30.52n 0  30.54n 1  30.56n 0  30.58n 1  30.60n 0  30.62n 1  30.64n 0
+ 30.66n 1  30.68n 0  30.70n 1  30.72n 0  30.74n 1  30.76n 0  30.78n 1  30.80n 0
+ 30.82n 1  30.84n 0  30.86n 1  30.88n 0  30.90n 1  30.92n 0  30.94n 1  30.96n 0
+ 30.98n 1  31.00n 0  36.80n 0  36.82n 1  36.84n 0  36.86n 1  36.88n 0  36.90n 1
+ 36.92n 0  36.94n 1  36.96n 0  36.98n 1  37.00n 0  37.02n 1  37.04n 0  37.06n 1
+ 37.08n 0  37.10n 1  37.12n 0  37.14n 1  37.16n 0  37.18n 1  37.20n 0  37.22n 1
+ 37.24n 0  37.26n 1  37.28n 0  37.30n 1  37.32n 0  37.34n 1  37.36n 0  37.38n 1
+ 37.40n 0  37.42n 1  37.44n 0  37.46n 1  37.48n 0  37.50n 1  37.52n 0  37.54n 1
+ 37.56n 0  37.58n 1  37.60n 0  37.62n 1  37.64n 0  37.66n 1  37.68n 0  37.70n 1
+ 37.72n 0  37.74n 1  37.76n 0  37.78n 1  37.80n 0  37.82n 1  37.84n 0  37.86n 1
+ 37.88n 0  37.90n 1  37.92n 0  37.94n 1  37.96n 0  37.98n 1  38.00n 0  38.02n 1
+ 38.04n 0  38.06n 1  38.08n 0  38.10n 1  38.12n 0  38.14n 1  38.16n 0  38.18n 1
+ 38.20n 0  38.22n 1  38.24n 0  38.26n 1  38.28n 0  38.30n 1  38.32n 0  38.34n 1
+ 38.36n 0  38.38n 1  38.40n 0  38.42n 1  38.44n 0  38.46n 1  38.48n 0  38.50n 1
+ 38.52n 0  38.54n 1  38.56n 0  38.58n 1  38.60n 0  38.62n 1  38.64n 0  38.66n 1
+ 38.68n 0  38.70n 1  38.72n 0  38.74n 1  38.76n 0  38.78n 1  38.80n 0  38.82n 1
+ 38.84n 0  38.86n 1  38.88n 0  38.90n 1  38.92n 0  38.94n 1  38.96n 0  38.98n 1
+ 39.00n 0  39.02n 1  39.04n 0  39.06n 1  39.08n 0  39.10n 1  39.12n 0  39.14n 1
+ 39.16n 0  39.18n 1  39.20n 0  39.22n 1  39.24n 0  39.26n 1  39.28n 0  39.30n 1
+ 39.32n 0  39.34n 1  39.36n 0  39.38n 1  39.40n 0  39.42n 1  39.44n 0  39.46n 1
+ 39.48n 0  39.50n 1  39.52n 0  39.54n 1  39.56n 0  39.58n 1  39.60n 0  39.62n 1
+ 39.64n 0  39.66n 1  39.68n 0  39.70n 1  39.72n 0  39.74n 1  39.76n 0  39.78n 1
+ 39.80n 0  39.82n 1  39.84n 0  39.86n 1  39.88n 0  39.90n 1  39.92n 0  39.94n 1
+ 39.96n 0  39.98n 1  40.00n 0  40.02n 1  40.04n 0  40.06n 1  40.08n 0  40.10n 1
+ 40.12n 0  40.14n 1  40.16n 0  40.18n 1  40.20n 0  40.22n 1  40.24n 0  40.26n 1
+ 40.28n 0  40.30n 1  40.32n 0  40.34n 1  40.36n 0  40.38n 1  40.40n 0  40.42n 1
+ 40.44n 0  40.46n 1  40.48n 0  40.50n 1  40.52n 0  40.54n 1  40.56n 0  40.58n 1
+ 40.60n 0  40.62n 1  40.64n 0  40.66n 1  40.68n 0  40.70n 1  40.72n 0  40.74n 1
+ 40.76n 0  40.78n 1  40.80n 0  40.82n 1  40.84n 0  40.86n 1  40.88n 0  40.90n 1
+ 40.92n 0  40.94n 1  40.96n 0  40.98n 1  41.00n 0  46.80n 0  46.82n 1  46.84n 0
+ 46.86n 1  46.88n 0  46.90n 1  46.92n 0  46.94n 1  46.96n 0  46.98n 1  47.00n 0
+ 47.02n 1  47.04n 0  47.06n 1  47.08n 0  47.10n 1  47.12n 0  47.14n 1  47.16n 0
+ 47.18n 1  47.20n 0  47.22n 1  47.24n 0  47.26n 1  47.28n 0  47.30n 1  47.32n 0
+ 47.34n 1  47.36n 0  47.38n 1  47.40n 0  47.42n 1  47.44n 0  47.46n 1  47.48n 0
+ 47.50n 1  47.52n 0  47.54n 1  47.56n 0  47.58n 1  47.60n 0  47.62n 1  47.64n 0
+ 47.66n 1  47.68n 0  47.70n 1  47.72n 0  47.74n 1  47.76n 0  47.78n 1  47.80n 0
+ 47.82n 1  47.84n 0  47.86n 1  47.88n 0  47.90n 1  47.92n 0  47.94n 1  47.96n 0
+ 47.98n 1  48.00n 0  48.02n 1  48.04n 0  48.06n 1  48.08n 0  48.10n 1  48.12n 0
+ 48.14n 1  48.16n 0  48.18n 1  48.20n 0  48.22n 1  48.24n 0  48.26n 1  48.28n 0
+ 48.30n 1  48.32n 0  48.34n 1  48.36n 0  48.38n 1  48.40n 0  48.42n 1  48.44n 0
+ 48.46n 1  48.48n 0  48.50n 1  48.52n 0  48.54n 1  48.56n 0  48.58n 1  48.60n 0
+ 48.62n 1  48.64n 0  48.66n 1  48.68n 0  48.70n 1  48.72n 0  48.74n 1  48.76n 0
+ 48.78n 1  48.80n 0  48.82n 1  48.84n 0  48.86n 1  48.88n 0  48.90n 1  48.92n 0
+ 48.94n 1  48.96n 0  48.98n 1  49.00n 0  49.02n 1  49.04n 0  49.06n 1  49.08n 0
+ 49.10n 1  49.12n 0  49.14n 1  49.16n 0  49.18n 1  49.20n 0  49.22n 1  49.24n 0
+ 49.26n 1  49.28n 0  49.30n 1  49.32n 0  49.34n 1  49.36n 0  49.38n 1  49.40n 0
+ 49.42n 1  49.44n 0  49.46n 1  49.48n 0  49.50n 1  49.52n 0  49.54n 1  49.56n 0
+ 49.58n 1  49.60n 0  49.62n 1  49.64n 0  49.66n 1  49.68n 0  49.70n 1  49.72n 0
+ 49.74n 1  49.76n 0  49.78n 1  49.80n 0  49.82n 1  49.84n 0  49.86n 1  49.88n 0
+ 49.90n 1  49.92n 0  49.94n 1  49.96n 0  49.98n 1  50.00n 0  50.02n 1  50.04n 0
+ 50.06n 1  50.08n 0  50.10n 1  50.12n 0  50.14n 1  50.16n 0  50.18n 1  50.20n 0
+ 50.22n 1  50.24n 0  50.26n 1  50.28n 0  50.30n 1  50.32n 0  50.34n 1  50.36n 0
+ 50.38n 1  50.40n 0  50.42n 1  50.44n 0  50.46n 1  50.48n 0  50.50n 1  50.52n 0
+ 50.54n 1  50.56n 0  50.58n 1  50.60n 0  50.62n 1  50.64n 0  50.66n 1  50.68n 0
+ 50.70n 1  50.72n 0  50.74n 1  50.76n 0  50.78n 1  50.80n 0  50.82n 1  50.84n 0
+ 50.86n 1  50.88n 0  50.90n 1  50.92n 0  50.94n 1  50.96n 0  50.98n 1  51.00n 0
+ 56.80n 0  56.82n 1  56.84n 0  56.86n 1  56.88n 0  56.90n 1  56.92n 0  56.94n 1
+ 56.96n 0  56.98n 1  57.00n 0  57.02n 1  57.04n 0  57.06n 1  57.08n 0  57.10n 1
+ 57.12n 0  57.14n 1  57.16n 0  57.18n 1  57.20n 0  57.22n 1  57.24n 0  57.26n 1
+ 57.28n 0  57.30n 1  57.32n 0  57.34n 1  57.36n 0  57.38n 1  57.40n 0  57.42n 1
+ 57.44n 0  57.46n 1  57.48n 0  57.50n 1  57.52n 0  57.54n 1  57.56n 0  57.58n 1
+ 57.60n 0  57.62n 1  57.64n 0  57.66n 1  57.68n 0  57.70n 1  57.72n 0  57.74n 1
+ 57.76n 0  57.78n 1  57.80n 0  57.82n 1  57.84n 0  57.86n 1  57.88n 0  57.90n 1
+ 57.92n 0  57.94n 1  57.96n 0  57.98n 1  58.00n 0  58.02n 1  58.04n 0  58.06n 1
+ 58.08n 0  58.10n 1  58.12n 0  58.14n 1  58.16n 0  58.18n 1  58.20n 0  58.22n 1
+ 58.24n 0  58.26n 1  58.28n 0  58.30n 1  58.32n 0  58.34n 1  58.36n 0  58.38n 1
+ 58.40n 0  58.42n 1  58.44n 0  58.46n 1  58.48n 0  58.50n 1  58.52n 0  58.54n 1
+ 58.56n 0  58.58n 1  58.60n 0  58.62n 1  58.64n 0  58.66n 1  58.68n 0  58.70n 1
+ 58.72n 0  58.74n 1  58.76n 0  58.78n 1  58.80n 0  58.82n 1  58.84n 0  58.86n 1
+ 58.88n 0  58.90n 1  58.92n 0  58.94n 1  58.96n 0  58.98n 1  59.00n 0  59.02n 1
+ 59.04n 0  59.06n 1  59.08n 0  59.10n 1  59.12n 0  59.14n 1  59.16n 0  59.18n 1
+ 59.20n 0  59.22n 1  59.24n 0  59.26n 1  59.28n 0  59.30n 1  59.32n 0  59.34n 1
+ 59.36n 0  59.38n 1  59.40n 0  59.42n 1  59.44n 0  59.46n 1  59.48n 0  59.50n 1
+ 59.52n 0  59.54n 1  59.56n 0  59.58n 1  59.60n 0  59.62n 1  59.64n 0  59.66n 1
+ 59.68n 0  59.70n 1  59.72n 0  59.74n 1  59.76n 0  59.78n 1  59.80n 0  59.82n 1
+ 59.84n 0  59.86n 1  59.88n 0  59.90n 1  59.92n 0  59.94n 1  59.96n 0  59.98n 1
+ 60.00n 0  60.02n 1  60.04n 0  60.06n 1  60.08n 0  60.10n 1  60.12n 0  60.14n 1
+ 60.16n 0  60.18n 1  60.20n 0  60.22n 1  60.24n 0  60.26n 1  60.28n 0  60.30n 1
+ 60.32n 0  60.34n 1  60.36n 0  60.38n 1  60.40n 0  60.42n 1  60.44n 0  60.46n 1
+ 60.48n 0  60.50n 1  60.52n 0  60.54n 1  60.56n 0  60.58n 1  60.60n 0  60.62n 1
+ 60.64n 0  60.66n 1  60.68n 0  60.70n 1  60.72n 0  60.74n 1  60.76n 0  60.78n 1
+ 60.80n 0  60.82n 1  60.84n 0  60.86n 1  60.88n 0  60.90n 1  60.92n 0  60.94n 1
+ 60.96n 0  60.98n 1  61.00n 0  156.80n 0  156.82n 1  156.84n 0  156.86n 1  156.88n 0
+ 156.90n 1  156.92n 0  156.94n 1  156.96n 0  156.98n 1  157.00n 0  157.02n 1  157.04n 0
+ 157.06n 1  157.08n 0  157.10n 1  157.12n 0  157.14n 1  157.16n 0  157.18n 1  157.20n 0
+ 157.22n 1  157.24n 0  157.26n 1  157.28n 0  157.30n 1  157.32n 0  157.34n 1  157.36n 0
+ 157.38n 1  157.40n 0  157.42n 1  157.44n 0  157.46n 1  157.48n 0  157.50n 1  157.52n 0
+ 157.54n 1  157.56n 0  157.58n 1  157.60n 0  157.62n 1  157.64n 0  157.66n 1  157.68n 0
+ 157.70n 1  157.72n 0  157.74n 1  157.76n 0  157.78n 1  157.80n 0  157.82n 1  157.84n 0
+ 157.86n 1  157.88n 0  157.90n 1  157.92n 0  157.94n 1  157.96n 0  157.98n 1  158.00n 0
+ 158.02n 1  158.04n 0  158.06n 1  158.08n 0  158.10n 1  158.12n 0  158.14n 1  158.16n 0
+ 158.18n 1  158.20n 0  158.22n 1  158.24n 0  158.26n 1  158.28n 0  158.30n 1  158.32n 0
+ 158.34n 1  158.36n 0  158.38n 1  158.40n 0  158.42n 1  158.44n 0  158.46n 1  158.48n 0
+ 158.50n 1  158.52n 0  158.54n 1  158.56n 0  158.58n 1  158.60n 0  158.62n 1  158.64n 0
+ 158.66n 1  158.68n 0  158.70n 1  158.72n 0  158.74n 1  158.76n 0  158.78n 1  158.80n 0
+ 158.82n 1  158.84n 0  158.86n 1  158.88n 0  158.90n 1  158.92n 0  158.94n 1  158.96n 0
+ 158.98n 1  159.00n 0  159.02n 1  159.04n 0  159.06n 1  159.08n 0  159.10n 1  159.12n 0
+ 159.14n 1  159.16n 0  159.18n 1  159.20n 0  159.22n 1  159.24n 0  159.26n 1  159.28n 0
+ 159.30n 1  159.32n 0  159.34n 1  159.36n 0  159.38n 1  159.40n 0  159.42n 1  159.44n 0
+ 159.46n 1  159.48n 0  159.50n 1  159.52n 0  159.54n 1  159.56n 0  159.58n 1  159.60n 0
+ 159.62n 1  159.64n 0  159.66n 1  159.68n 0  159.70n 1  159.72n 0  159.74n 1  159.76n 0
+ 159.78n 1  159.80n 0  159.82n 1  159.84n 0  159.86n 1  159.88n 0  159.90n 1  159.92n 0
+ 159.94n 1  159.96n 0  159.98n 1  160.00n 0  160.02n 1  160.04n 0  160.06n 1  160.08n 0
+ 160.10n 1  160.12n 0  160.14n 1  160.16n 0  160.18n 1  160.20n 0  160.22n 1  160.24n 0
+ 160.26n 1  160.28n 0  160.30n 1  160.32n 0  160.34n 1  160.36n 0  160.38n 1  160.40n 0
+ 160.42n 1  160.44n 0  160.46n 1  160.48n 0  160.50n 1  160.52n 0  160.54n 1  160.56n 0
+ 160.58n 1  160.60n 0  160.62n 1  160.64n 0  160.66n 1  160.68n 0  160.70n 1  160.72n 0
+ 160.74n 1  160.76n 0  160.78n 1  160.80n 0  160.82n 1  160.84n 0  160.86n 1  160.88n 0
+ 160.90n 1  160.92n 0  160.94n 1  160.96n 0  160.98n 1  161.00n 0  246.80n 0  246.82n 1
+ 246.84n 0  246.86n 1  246.88n 0  246.90n 1  246.92n 0  246.94n 1  246.96n 0  246.98n 1
+ 247.00n 0  247.02n 1  247.04n 0  247.06n 1  247.08n 0  247.10n 1  247.12n 0  247.14n 1
+ 247.16n 0  247.18n 1  247.20n 0  247.22n 1  247.24n 0  247.26n 1  247.28n 0  247.30n 1
+ 247.32n 0  247.34n 1  247.36n 0  247.38n 1  247.40n 0  247.42n 1  247.44n 0  247.46n 1
+ 247.48n 0  247.50n 1  247.52n 0  247.54n 1  247.56n 0  247.58n 1  247.60n 0  247.62n 1
+ 247.64n 0  247.66n 1  247.68n 0  247.70n 1  247.72n 0  247.74n 1  247.76n 0  247.78n 1
+ 247.80n 0  247.82n 1  247.84n 0  247.86n 1  247.88n 0  247.90n 1  247.92n 0  247.94n 1
+ 247.96n 0  247.98n 1  248.00n 0  248.02n 1  248.04n 0  248.06n 1  248.08n 0  248.10n 1
+ 248.12n 0  248.14n 1  248.16n 0  248.18n 1  248.20n 0  248.22n 1  248.24n 0  248.26n 1
+ 248.28n 0  248.30n 1  248.32n 0  248.34n 1  248.36n 0  248.38n 1  248.40n 0  248.42n 1
+ 248.44n 0  248.46n 1  248.48n 0  248.50n 1  248.52n 0  248.54n 1  248.56n 0  248.58n 1
+ 248.60n 0  248.62n 1  248.64n 0  248.66n 1  248.68n 0  248.70n 1  248.72n 0  248.74n 1
+ 248.76n 0  248.78n 1  248.80n 0  248.82n 1  248.84n 0  248.86n 1  248.88n 0  248.90n 1
+ 248.92n 0  248.94n 1  248.96n 0  248.98n 1  249.00n 0  249.02n 1  249.04n 0  249.06n 1
+ 249.08n 0  249.10n 1  249.12n 0  249.14n 1  249.16n 0  249.18n 1  249.20n 0  249.22n 1
+ 249.24n 0  249.26n 1  249.28n 0  249.30n 1  249.32n 0  249.34n 1  249.36n 0  249.38n 1
+ 249.40n 0  249.42n 1  249.44n 0  249.46n 1  249.48n 0  249.50n 1  249.52n 0  249.54n 1
+ 249.56n 0  249.58n 1  249.60n 0  249.62n 1  249.64n 0  249.66n 1  249.68n 0  249.70n 1
+ 249.72n 0  249.74n 1  249.76n 0  249.78n 1  249.80n 0  249.82n 1  249.84n 0  249.86n 1
+ 249.88n 0  249.90n 1  249.92n 0  249.94n 1  249.96n 0  249.98n 1  250.00n 0  250.02n 1
+ 250.04n 0  250.06n 1  250.08n 0  250.10n 1  250.12n 0  250.14n 1  250.16n 0  250.18n 1
+ 250.20n 0  250.22n 1  250.24n 0  250.26n 1  250.28n 0  250.30n 1  250.32n 0  250.34n 1
+ 250.36n 0  250.38n 1  250.40n 0  250.42n 1  250.44n 0  250.46n 1  250.48n 0  250.50n 1
+ 250.52n 0  250.54n 1  250.56n 0  250.58n 1  250.60n 0  250.62n 1  250.64n 0  250.66n 1
+ 250.68n 0  250.70n 1  250.72n 0  250.74n 1  250.76n 0  250.78n 1  250.80n 0  250.82n 1
+ 250.84n 0  250.86n 1  250.88n 0  250.90n 1  250.92n 0  250.94n 1  250.96n 0  250.98n 1
+ 251.00n 0)
Rcomb   comb    0      1meg

* -----------------------------------------------------------------------------
* Run and figure
* -----------------------------------------------------------------------------
* XSPICE devices make ngspice drop trtol from 7 to 1 for the whole circuit,
* which multiplies the time points of the lines. At 7 the cold start stops
* with a time step too small while VVDD ramps, so 3 is used.
.control
set xtrtol=3
save v(vdd) v(DONE) v(VALID) v(READY) v(overflow_n) v(code_n0) v(code_n1) v(code_n2) v(code_n3) v(code_n4) v(code_n5)
tran 20p 310n 0 1n

let half = 0.5 * v(vdd)[0]
let tdone1 = -1
let tdone2 = -1
let tdone3 = -1
let tvalid1 = -1
let tvalid2 = -1
let tvalid3 = -1
let ready2 = -1
let ready3 = -1
meas tran tdone1 when v(DONE)=$&half rise=1
meas tran tdone2 when v(DONE)=$&half rise=2
meas tran tdone3 when v(DONE)=$&half rise=3
meas tran tvalid1 when v(VALID)=$&half rise=1
meas tran tvalid2 when v(VALID)=$&half rise=2
meas tran tvalid3 when v(VALID)=$&half rise=3
meas tran ready2 find v(READY) at=156.9n
meas tran ready3 find v(READY) at=246.9n

* Each capture is paired with its own DONE, and the event behind a DONE is
* the last one before it.
let ok = (tdone1 gt 7n) * (tvalid1 gt tdone1) * (tdone2 gt tvalid1)
let ok = ok * (tvalid2 gt tdone2) * (tdone3 gt tvalid2) * (tvalid3 gt tdone3)
let ok = ok * (ready2 gt half) * (ready3 gt half)
let event1 = 7n + 10n * floor((tdone1 - 7n) / 10n)
let event2 = 7n + 10n * floor((tdone2 - 7n) / 10n)
let event3 = 7n + 10n * floor((tdone3 - 7n) / 10n)
let ok = ok * (event1 lt 60n) * (abs(event2 - 157n) lt 1p) * (abs(event3 - 247n) lt 1p)

* Codes hold until the next capture, so each is read 5 ns after its strobe,
* as the average over 1 ns at the output of its load inverter. A bridge output
* that stays at 0 V gives a window that ngspice reports as empty.
let read1 = tvalid1 + 5n
let readstop1 = tvalid1 + 6n
let read2 = tvalid2 + 5n
let readstop2 = tvalid2 + 6n
let read3 = tvalid3 + 5n
let readstop3 = tvalid3 + 6n
let over1 = -1
let bit1_0 = -1
let bit1_1 = -1
let bit1_2 = -1
let bit1_3 = -1
let bit1_4 = -1
let bit1_5 = -1
meas tran over1 avg v(overflow_n) from=$&read1 to=$&readstop1
meas tran bit1_0 avg v(code_n0) from=$&read1 to=$&readstop1
meas tran bit1_1 avg v(code_n1) from=$&read1 to=$&readstop1
meas tran bit1_2 avg v(code_n2) from=$&read1 to=$&readstop1
meas tran bit1_3 avg v(code_n3) from=$&read1 to=$&readstop1
meas tran bit1_4 avg v(code_n4) from=$&read1 to=$&readstop1
meas tran bit1_5 avg v(code_n5) from=$&read1 to=$&readstop1
let code1 = (bit1_0 lt half) + 2 * (bit1_1 lt half) + 4 * (bit1_2 lt half)
let code1 = code1 + 8 * (bit1_3 lt half) + 16 * (bit1_4 lt half) + 32 * (bit1_5 lt half)

let over2 = -1
let bit2_0 = -1
let bit2_1 = -1
let bit2_2 = -1
let bit2_3 = -1
let bit2_4 = -1
let bit2_5 = -1
meas tran over2 avg v(overflow_n) from=$&read2 to=$&readstop2
meas tran bit2_0 avg v(code_n0) from=$&read2 to=$&readstop2
meas tran bit2_1 avg v(code_n1) from=$&read2 to=$&readstop2
meas tran bit2_2 avg v(code_n2) from=$&read2 to=$&readstop2
meas tran bit2_3 avg v(code_n3) from=$&read2 to=$&readstop2
meas tran bit2_4 avg v(code_n4) from=$&read2 to=$&readstop2
meas tran bit2_5 avg v(code_n5) from=$&read2 to=$&readstop2
let code2 = (bit2_0 lt half) + 2 * (bit2_1 lt half) + 4 * (bit2_2 lt half)
let code2 = code2 + 8 * (bit2_3 lt half) + 16 * (bit2_4 lt half) + 32 * (bit2_5 lt half)

let over3 = -1
let bit3_0 = -1
let bit3_1 = -1
let bit3_2 = -1
let bit3_3 = -1
let bit3_4 = -1
let bit3_5 = -1
meas tran over3 avg v(overflow_n) from=$&read3 to=$&readstop3
meas tran bit3_0 avg v(code_n0) from=$&read3 to=$&readstop3
meas tran bit3_1 avg v(code_n1) from=$&read3 to=$&readstop3
meas tran bit3_2 avg v(code_n2) from=$&read3 to=$&readstop3
meas tran bit3_3 avg v(code_n3) from=$&read3 to=$&readstop3
meas tran bit3_4 avg v(code_n4) from=$&read3 to=$&readstop3
meas tran bit3_5 avg v(code_n5) from=$&read3 to=$&readstop3
let code3 = (bit3_0 lt half) + 2 * (bit3_1 lt half) + 4 * (bit3_2 lt half)
let code3 = code3 + 8 * (bit3_3 lt half) + 16 * (bit3_4 lt half) + 32 * (bit3_5 lt half)

let ok = ok * (over1 gt -0.5) * (over2 gt -0.5) * (over3 gt -0.5) * (over3 gt half)
let ok = ok * (bit1_0 gt -0.5) * (bit1_1 gt -0.5) * (bit1_2 gt -0.5) * (bit1_3 gt -0.5) * (bit1_4 gt -0.5) * (bit1_5 gt -0.5)
let ok = ok * (bit2_0 gt -0.5) * (bit2_1 gt -0.5) * (bit2_2 gt -0.5) * (bit2_3 gt -0.5) * (bit2_4 gt -0.5) * (bit2_5 gt -0.5)
let ok = ok * (bit3_0 gt -0.5) * (bit3_1 gt -0.5) * (bit3_2 gt -0.5) * (bit3_3 gt -0.5) * (bit3_4 gt -0.5) * (bit3_5 gt -0.5)

* A code with its overflow flag set counts as out of range.
let near1 = (abs(code1 - code3) le 1) * (over1 gt half)
let near2 = (abs(code2 - code3) le 1) * (over2 gt half)
let first = event3
if near2 gt 0.5
  let first = event2
  if near1 gt 0.5
    let first = event1
  end
end
let first_valid_ns = (first - 4n) * 1e9

echo "startup events at $&event1 $&event2 $&event3 s gave codes $&code1 $&code2 $&code3"
if ok gt 0.5
  print first_valid_ns
else
  echo "startup: a conversion is missing or out of order, so no figure is printed"
end

* Analysis time for the CPU record
rusage time
.endc

.end
