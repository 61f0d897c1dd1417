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
* arming edge. Two more events wait for ready: one at 137 ns and a settled
* one at 227 ns.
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
+ 137n 0  137.03n {vdd}  139n {vdd}  139.03n 0
+ 227n 0  227.03n {vdd}  229n {vdd}  229.03n 0)
Vstop   stop_s  0      pwl(0 0
+ 7.25n 0  7.28n {vdd}  9.25n {vdd}  9.28n 0
+ 17.25n 0  17.28n {vdd}  19.25n {vdd}  19.28n 0
+ 27.25n 0  27.28n {vdd}  29.25n {vdd}  29.28n 0
+ 37.25n 0  37.28n {vdd}  39.25n {vdd}  39.28n 0
+ 47.25n 0  47.28n {vdd}  49.25n {vdd}  49.28n 0
+ 57.25n 0  57.28n {vdd}  59.25n {vdd}  59.28n 0
+ 137.25n 0  137.28n {vdd}  139.25n {vdd}  139.28n 0
+ 227.25n 0  227.28n {vdd}  229.25n {vdd}  229.28n 0)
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

* -----------------------------------------------------------------------------
* Step control
* -----------------------------------------------------------------------------
* Corners every 20 ps are breakpoints, so they hold the step at 20 ps while a
* conversion can run and let it grow to 1 ns elsewhere. The lines need that
* step for their codes to agree with the line bench.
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
+ 10.94n 1  10.96n 0  10.98n 1  11.00n 0  11.02n 1  11.04n 0  11.06n 1  11.08n 0
+ 11.10n 1  11.12n 0  11.14n 1  11.16n 0  11.18n 1  11.20n 0  11.22n 1  11.24n 0
+ 11.26n 1  11.28n 0  11.30n 1  11.32n 0  11.34n 1  11.36n 0  11.38n 1  11.40n 0
+ 11.42n 1  11.44n 0  11.46n 1  11.48n 0  11.50n 1  11.52n 0  11.54n 1  11.56n 0
+ 11.58n 1  11.60n 0  11.62n 1  11.64n 0  11.66n 1  11.68n 0  11.70n 1  11.72n 0
+ 11.74n 1  11.76n 0  11.78n 1  11.80n 0  11.82n 1  11.84n 0  11.86n 1  11.88n 0
+ 11.90n 1  11.92n 0  11.94n 1  11.96n 0  11.98n 1  12.00n 0  12.02n 1  12.04n 0
+ 12.06n 1  12.08n 0  12.10n 1  12.12n 0  12.14n 1  12.16n 0  12.18n 1  12.20n 0
+ 12.22n 1  12.24n 0  12.26n 1  12.28n 0  12.30n 1  12.32n 0  12.34n 1  12.36n 0
+ 12.38n 1  12.40n 0  12.42n 1  12.44n 0  12.46n 1  12.48n 0  12.50n 1  12.52n 0
+ 12.54n 1  12.56n 0  12.58n 1  12.60n 0  12.62n 1  12.64n 0  12.66n 1  12.68n 0
+ 12.70n 1  12.72n 0  12.74n 1  12.76n 0  12.78n 1  12.80n 0  12.82n 1  12.84n 0
+ 12.86n 1  12.88n 0  12.90n 1  12.92n 0  12.94n 1  12.96n 0  12.98n 1  13.00n 0
+ 13.02n 1  13.04n 0  13.06n 1  13.08n 0  13.10n 1  13.12n 0  13.14n 1  13.16n 0
+ 13.18n 1  13.20n 0  13.22n 1  13.24n 0  13.26n 1  13.28n 0  13.30n 1  13.32n 0
+ 13.34n 1  13.36n 0  13.38n 1  13.40n 0  13.42n 1  13.44n 0  13.46n 1  13.48n 0
+ 13.50n 1  13.52n 0  13.54n 1  13.56n 0  13.58n 1  13.60n 0  13.62n 1  13.64n 0
+ 13.66n 1  13.68n 0  13.70n 1  13.72n 0  13.74n 1  13.76n 0  13.78n 1  13.80n 0
+ 13.82n 1  13.84n 0  13.86n 1  13.88n 0  13.90n 1  13.92n 0  13.94n 1  13.96n 0
+ 13.98n 1  14.00n 0  14.02n 1  14.04n 0  14.06n 1  14.08n 0  14.10n 1  14.12n 0
+ 14.14n 1  14.16n 0  14.18n 1  14.20n 0  14.22n 1  14.24n 0  14.26n 1  14.28n 0
+ 14.30n 1  14.32n 0  14.34n 1  14.36n 0  14.38n 1  14.40n 0  14.42n 1  14.44n 0
+ 14.46n 1  14.48n 0  14.50n 1  14.52n 0  14.54n 1  14.56n 0  14.58n 1  14.60n 0
+ 14.62n 1  14.64n 0  14.66n 1  14.68n 0  14.70n 1  14.72n 0  14.74n 1  14.76n 0
+ 14.78n 1  14.80n 0  14.82n 1  14.84n 0  14.86n 1  14.88n 0  14.90n 1  14.92n 0
+ 14.94n 1  14.96n 0  14.98n 1  15.00n 0  15.02n 1  15.04n 0  15.06n 1  15.08n 0
+ 15.10n 1  15.12n 0  15.14n 1  15.16n 0  15.18n 1  15.20n 0  15.22n 1  15.24n 0
+ 15.26n 1  15.28n 0  15.30n 1  15.32n 0  15.34n 1  15.36n 0  15.38n 1  15.40n 0
+ 15.42n 1  15.44n 0  15.46n 1  15.48n 0  15.50n 1  15.52n 0  15.54n 1  15.56n 0
+ 15.58n 1  15.60n 0  15.62n 1  15.64n 0  15.66n 1  15.68n 0  15.70n 1  15.72n 0
+ 15.74n 1  15.76n 0  15.78n 1  15.80n 0  15.82n 1  15.84n 0  15.86n 1  15.88n 0
+ 15.90n 1  15.92n 0  15.94n 1  15.96n 0  15.98n 1  16.00n 0  16.02n 1  16.04n 0
+ 16.06n 1  16.08n 0  16.10n 1  16.12n 0  16.14n 1  16.16n 0  16.18n 1  16.20n 0
+ 16.22n 1  16.24n 0  16.26n 1  16.28n 0  16.30n 1  16.32n 0  16.34n 1  16.36n 0
+ 16.38n 1  16.40n 0  16.42n 1  16.44n 0  16.46n 1  16.48n 0  16.50n 1  16.52n 0
+ 16.54n 1  16.56n 0  16.58n 1  16.60n 0  16.62n 1  16.64n 0  16.66n 1  16.68n 0
+ 16.70n 1  16.72n 0  16.74n 1  16.76n 0  16.78n 1  16.80n 0  16.82n 1  16.84n 0
+ 16.86n 1  16.88n 0  16.90n 1  16.92n 0  16.94n 1  16.96n 0  16.98n 1  17.00n 0
+ 17.02n 1  17.04n 0  17.06n 1  17.08n 0  17.10n 1  17.12n 0  17.14n 1  17.16n 0
+ 17.18n 1  17.20n 0  17.22n 1  17.24n 0  17.26n 1  17.28n 0  17.30n 1  17.32n 0
+ 17.34n 1  17.36n 0  17.38n 1  17.40n 0  17.42n 1  17.44n 0  17.46n 1  17.48n 0
+ 17.50n 1  17.52n 0  17.54n 1  17.56n 0  17.58n 1  17.60n 0  17.62n 1  17.64n 0
+ 17.66n 1  17.68n 0  17.70n 1  17.72n 0  17.74n 1  17.76n 0  17.78n 1  17.80n 0
+ 17.82n 1  17.84n 0  17.86n 1  17.88n 0  17.90n 1  17.92n 0  17.94n 1  17.96n 0
+ 17.98n 1  18.00n 0  18.02n 1  18.04n 0  18.06n 1  18.08n 0  18.10n 1  18.12n 0
+ 18.14n 1  18.16n 0  18.18n 1  18.20n 0  18.22n 1  18.24n 0  18.26n 1  18.28n 0
+ 18.30n 1  18.32n 0  18.34n 1  18.36n 0  18.38n 1  18.40n 0  18.42n 1  18.44n 0
+ 18.46n 1  18.48n 0  18.50n 1  18.52n 0  18.54n 1  18.56n 0  18.58n 1  18.60n 0
+ 18.62n 1  18.64n 0  18.66n 1  18.68n 0  18.70n 1  18.72n 0  18.74n 1  18.76n 0
+ 18.78n 1  18.80n 0  18.82n 1  18.84n 0  18.86n 1  18.88n 0  18.90n 1  18.92n 0
+ 18.94n 1  18.96n 0  18.98n 1  19.00n 0  19.02n 1  19.04n 0  19.06n 1  19.08n 0
+ 19.10n 1  19.12n 0  19.14n 1  19.16n 0  19.18n 1  19.20n 0  19.22n 1  19.24n 0
+ 19.26n 1  19.28n 0  19.30n 1  19.32n 0  19.34n 1  19.36n 0  19.38n 1  19.40n 0
+ 19.42n 1  19.44n 0  19.46n 1  19.48n 0  19.50n 1  19.52n 0  19.54n 1  19.56n 0
+ 19.58n 1  19.60n 0  19.62n 1  19.64n 0  19.66n 1  19.68n 0  19.70n 1  19.72n 0
+ 19.74n 1  19.76n 0  19.78n 1  19.80n 0  19.82n 1  19.84n 0  19.86n 1  19.88n 0
+ 19.90n 1  19.92n 0  19.94n 1  19.96n 0  19.98n 1  20.00n 0  20.02n 1  20.04n 0
+ 20.06n 1  20.08n 0  20.10n 1  20.12n 0  20.14n 1  20.16n 0  20.18n 1  20.20n 0
+ 20.22n 1  20.24n 0  20.26n 1  20.28n 0  20.30n 1  20.32n 0  20.34n 1  20.36n 0
+ 20.38n 1  20.40n 0  20.42n 1  20.44n 0  20.46n 1  20.48n 0  20.50n 1  20.52n 0
+ 20.54n 1  20.56n 0  20.58n 1  20.60n 0  20.62n 1  20.64n 0  20.66n 1  20.68n 0
+ 20.70n 1  20.72n 0  20.74n 1  20.76n 0  20.78n 1  20.80n 0  20.82n 1  20.84n 0
+ 20.86n 1  20.88n 0  20.90n 1  20.92n 0  20.94n 1  20.96n 0  20.98n 1  21.00n 0
+ 21.02n 1  21.04n 0  21.06n 1  21.08n 0  21.10n 1  21.12n 0  21.14n 1  21.16n 0
+ 21.18n 1  21.20n 0  21.22n 1  21.24n 0  21.26n 1  21.28n 0  21.30n 1  21.32n 0
+ 21.34n 1  21.36n 0  21.38n 1  21.40n 0  21.42n 1  21.44n 0  21.46n 1  21.48n 0
+ 21.50n 1  21.52n 0  21.54n 1  21.56n 0  21.58n 1  21.60n 0  21.62n 1  21.64n 0
+ 21.66n 1  21.68n 0  21.70n 1  21.72n 0  21.74n 1  21.76n 0  21.78n 1  21.80n 0
+ 21.82n 1  21.84n 0  21.86n 1  21.88n 0  21.90n 1  21.92n 0  21.94n 1  21.96n 0
+ 21.98n 1  22.00n 0  22.02n 1  22.04n 0  22.06n 1  22.08n 0  22.10n 1  22.12n 0
+ 22.14n 1  22.16n 0  22.18n 1  22.20n 0  22.22n 1  22.24n 0  22.26n 1  22.28n 0
+ 22.30n 1  22.32n 0  22.34n 1  22.36n 0  22.38n 1  22.40n 0  22.42n 1  22.44n 0
+ 22.46n 1  22.48n 0  22.50n 1  22.52n 0  22.54n 1  22.56n 0  22.58n 1  22.60n 0
+ 22.62n 1  22.64n 0  22.66n 1  22.68n 0  22.70n 1  22.72n 0  22.74n 1  22.76n 0
+ 22.78n 1  22.80n 0  22.82n 1  22.84n 0  22.86n 1  22.88n 0  22.90n 1  22.92n 0
+ 22.94n 1  22.96n 0  22.98n 1  23.00n 0  23.02n 1  23.04n 0  23.06n 1  23.08n 0
+ 23.10n 1  23.12n 0  23.14n 1  23.16n 0  23.18n 1  23.20n 0  23.22n 1  23.24n 0
+ 23.26n 1  23.28n 0  23.30n 1  23.32n 0  23.34n 1  23.36n 0  23.38n 1  23.40n 0
+ 23.42n 1  23.44n 0  23.46n 1  23.48n 0  23.50n 1  23.52n 0  23.54n 1  23.56n 0
+ 23.58n 1  23.60n 0  23.62n 1  23.64n 0  23.66n 1  23.68n 0  23.70n 1  23.72n 0
+ 23.74n 1  23.76n 0  23.78n 1  23.80n 0  23.82n 1  23.84n 0  23.86n 1  23.88n 0
+ 23.90n 1  23.92n 0  23.94n 1  23.96n 0  23.98n 1  24.00n 0  24.02n 1  24.04n 0
+ 24.06n 1  24.08n 0  24.10n 1  24.12n 0  24.14n 1  24.16n 0  24.18n 1  24.20n 0
+ 24.22n 1  24.24n 0  24.26n 1  24.28n 0  24.30n 1  24.32n 0  24.34n 1  24.36n 0
+ 24.38n 1  24.40n 0  24.42n 1  24.44n 0  24.46n 1  24.48n 0  24.50n 1  24.52n 0
+ 24.54n 1  24.56n 0  24.58n 1  24.60n 0  24.62n 1  24.64n 0  24.66n 1  24.68n 0
+ 24.70n 1  24.72n 0  24.74n 1  24.76n 0  24.78n 1  24.80n 0  24.82n 1  24.84n 0
+ 24.86n 1  24.88n 0  24.90n 1  24.92n 0  24.94n 1  24.96n 0  24.98n 1  25.00n 0
+ 25.02n 1  25.04n 0  25.06n 1  25.08n 0  25.10n 1  25.12n 0  25.14n 1  25.16n 0
+ 25.18n 1  25.20n 0  25.22n 1  25.24n 0  25.26n 1  25.28n 0  25.30n 1  25.32n 0
+ 25.34n 1  25.36n 0  25.38n 1  25.40n 0  25.42n 1  25.44n 0  25.46n 1  25.48n 0
+ 25.50n 1  25.52n 0  25.54n 1  25.56n 0  25.58n 1  25.60n 0  25.62n 1  25.64n 0
+ 25.66n 1  25.68n 0  25.70n 1  25.72n 0  25.74n 1  25.76n 0  25.78n 1  25.80n 0
+ 25.82n 1  25.84n 0  25.86n 1  25.88n 0  25.90n 1  25.92n 0  25.94n 1  25.96n 0
+ 25.98n 1  26.00n 0  26.02n 1  26.04n 0  26.06n 1  26.08n 0  26.10n 1  26.12n 0
+ 26.14n 1  26.16n 0  26.18n 1  26.20n 0  26.22n 1  26.24n 0  26.26n 1  26.28n 0
+ 26.30n 1  26.32n 0  26.34n 1  26.36n 0  26.38n 1  26.40n 0  26.42n 1  26.44n 0
+ 26.46n 1  26.48n 0  26.50n 1  26.52n 0  26.54n 1  26.56n 0  26.58n 1  26.60n 0
+ 26.62n 1  26.64n 0  26.66n 1  26.68n 0  26.70n 1  26.72n 0  26.74n 1  26.76n 0
+ 26.78n 1  26.80n 0  26.82n 1  26.84n 0  26.86n 1  26.88n 0  26.90n 1  26.92n 0
+ 26.94n 1  26.96n 0  26.98n 1  27.00n 0  27.02n 1  27.04n 0  27.06n 1  27.08n 0
+ 27.10n 1  27.12n 0  27.14n 1  27.16n 0  27.18n 1  27.20n 0  27.22n 1  27.24n 0
+ 27.26n 1  27.28n 0  27.30n 1  27.32n 0  27.34n 1  27.36n 0  27.38n 1  27.40n 0
+ 27.42n 1  27.44n 0  27.46n 1  27.48n 0  27.50n 1  27.52n 0  27.54n 1  27.56n 0
+ 27.58n 1  27.60n 0  27.62n 1  27.64n 0  27.66n 1  27.68n 0  27.70n 1  27.72n 0
+ 27.74n 1  27.76n 0  27.78n 1  27.80n 0  27.82n 1  27.84n 0  27.86n 1  27.88n 0
+ 27.90n 1  27.92n 0  27.94n 1  27.96n 0  27.98n 1  28.00n 0  28.02n 1  28.04n 0
+ 28.06n 1  28.08n 0  28.10n 1  28.12n 0  28.14n 1  28.16n 0  28.18n 1  28.20n 0
+ 28.22n 1  28.24n 0  28.26n 1  28.28n 0  28.30n 1  28.32n 0  28.34n 1  28.36n 0
+ 28.38n 1  28.40n 0  28.42n 1  28.44n 0  28.46n 1  28.48n 0  28.50n 1  28.52n 0
+ 28.54n 1  28.56n 0  28.58n 1  28.60n 0  28.62n 1  28.64n 0  28.66n 1  28.68n 0
+ 28.70n 1  28.72n 0  28.74n 1  28.76n 0  28.78n 1  28.80n 0  28.82n 1  28.84n 0
+ 28.86n 1  28.88n 0  28.90n 1  28.92n 0  28.94n 1  28.96n 0  28.98n 1  29.00n 0
+ 29.02n 1  29.04n 0  29.06n 1  29.08n 0  29.10n 1  29.12n 0  29.14n 1  29.16n 0
+ 29.18n 1  29.20n 0  29.22n 1  29.24n 0  29.26n 1  29.28n 0  29.30n 1  29.32n 0
+ 29.34n 1  29.36n 0  29.38n 1  29.40n 0  29.42n 1  29.44n 0  29.46n 1  29.48n 0
+ 29.50n 1  29.52n 0  29.54n 1  29.56n 0  29.58n 1  29.60n 0  29.62n 1  29.64n 0
+ 29.66n 1  29.68n 0  29.70n 1  29.72n 0  29.74n 1  29.76n 0  29.78n 1  29.80n 0
+ 29.82n 1  29.84n 0  29.86n 1  29.88n 0  29.90n 1  29.92n 0  29.94n 1  29.96n 0
+ 29.98n 1  30.00n 0  30.02n 1  30.04n 0  30.06n 1  30.08n 0  30.10n 1  30.12n 0
+ 30.14n 1  30.16n 0  30.18n 1  30.20n 0  30.22n 1  30.24n 0  30.26n 1  30.28n 0
+ 30.30n 1  30.32n 0  30.34n 1  30.36n 0  30.38n 1  30.40n 0  30.42n 1  30.44n 0
+ 30.46n 1  30.48n 0  30.50n 1  30.52n 0  30.54n 1  30.56n 0  30.58n 1  30.60n 0
+ 30.62n 1  30.64n 0  30.66n 1  30.68n 0  30.70n 1  30.72n 0  30.74n 1  30.76n 0
+ 30.78n 1  30.80n 0  30.82n 1  30.84n 0  30.86n 1  30.88n 0  30.90n 1  30.92n 0
+ 30.94n 1  30.96n 0  30.98n 1  31.00n 0  31.02n 1  31.04n 0  31.06n 1  31.08n 0
+ 31.10n 1  31.12n 0  31.14n 1  31.16n 0  31.18n 1  31.20n 0  31.22n 1  31.24n 0
+ 31.26n 1  31.28n 0  31.30n 1  31.32n 0  31.34n 1  31.36n 0  31.38n 1  31.40n 0
+ 31.42n 1  31.44n 0  31.46n 1  31.48n 0  31.50n 1  31.52n 0  31.54n 1  31.56n 0
+ 31.58n 1  31.60n 0  31.62n 1  31.64n 0  31.66n 1  31.68n 0  31.70n 1  31.72n 0
+ 31.74n 1  31.76n 0  31.78n 1  31.80n 0  31.82n 1  31.84n 0  31.86n 1  31.88n 0
+ 31.90n 1  31.92n 0  31.94n 1  31.96n 0  31.98n 1  32.00n 0  32.02n 1  32.04n 0
+ 32.06n 1  32.08n 0  32.10n 1  32.12n 0  32.14n 1  32.16n 0  32.18n 1  32.20n 0
+ 32.22n 1  32.24n 0  32.26n 1  32.28n 0  32.30n 1  32.32n 0  32.34n 1  32.36n 0
+ 32.38n 1  32.40n 0  32.42n 1  32.44n 0  32.46n 1  32.48n 0  32.50n 1  32.52n 0
+ 32.54n 1  32.56n 0  32.58n 1  32.60n 0  32.62n 1  32.64n 0  32.66n 1  32.68n 0
+ 32.70n 1  32.72n 0  32.74n 1  32.76n 0  32.78n 1  32.80n 0  32.82n 1  32.84n 0
+ 32.86n 1  32.88n 0  32.90n 1  32.92n 0  32.94n 1  32.96n 0  32.98n 1  33.00n 0
+ 33.02n 1  33.04n 0  33.06n 1  33.08n 0  33.10n 1  33.12n 0  33.14n 1  33.16n 0
+ 33.18n 1  33.20n 0  33.22n 1  33.24n 0  33.26n 1  33.28n 0  33.30n 1  33.32n 0
+ 33.34n 1  33.36n 0  33.38n 1  33.40n 0  33.42n 1  33.44n 0  33.46n 1  33.48n 0
+ 33.50n 1  33.52n 0  33.54n 1  33.56n 0  33.58n 1  33.60n 0  33.62n 1  33.64n 0
+ 33.66n 1  33.68n 0  33.70n 1  33.72n 0  33.74n 1  33.76n 0  33.78n 1  33.80n 0
+ 33.82n 1  33.84n 0  33.86n 1  33.88n 0  33.90n 1  33.92n 0  33.94n 1  33.96n 0
+ 33.98n 1  34.00n 0  34.02n 1  34.04n 0  34.06n 1  34.08n 0  34.10n 1  34.12n 0
+ 34.14n 1  34.16n 0  34.18n 1  34.20n 0  34.22n 1  34.24n 0  34.26n 1  34.28n 0
+ 34.30n 1  34.32n 0  34.34n 1  34.36n 0  34.38n 1  34.40n 0  34.42n 1  34.44n 0
+ 34.46n 1  34.48n 0  34.50n 1  34.52n 0  34.54n 1  34.56n 0  34.58n 1  34.60n 0
+ 34.62n 1  34.64n 0  34.66n 1  34.68n 0  34.70n 1  34.72n 0  34.74n 1  34.76n 0
+ 34.78n 1  34.80n 0  34.82n 1  34.84n 0  34.86n 1  34.88n 0  34.90n 1  34.92n 0
+ 34.94n 1  34.96n 0  34.98n 1  35.00n 0  35.02n 1  35.04n 0  35.06n 1  35.08n 0
+ 35.10n 1  35.12n 0  35.14n 1  35.16n 0  35.18n 1  35.20n 0  35.22n 1  35.24n 0
+ 35.26n 1  35.28n 0  35.30n 1  35.32n 0  35.34n 1  35.36n 0  35.38n 1  35.40n 0
+ 35.42n 1  35.44n 0  35.46n 1  35.48n 0  35.50n 1  35.52n 0  35.54n 1  35.56n 0
+ 35.58n 1  35.60n 0  35.62n 1  35.64n 0  35.66n 1  35.68n 0  35.70n 1  35.72n 0
+ 35.74n 1  35.76n 0  35.78n 1  35.80n 0  35.82n 1  35.84n 0  35.86n 1  35.88n 0
+ 35.90n 1  35.92n 0  35.94n 1  35.96n 0  35.98n 1  36.00n 0  36.02n 1  36.04n 0
+ 36.06n 1  36.08n 0  36.10n 1  36.12n 0  36.14n 1  36.16n 0  36.18n 1  36.20n 0
+ 36.22n 1  36.24n 0  36.26n 1  36.28n 0  36.30n 1  36.32n 0  36.34n 1  36.36n 0
+ 36.38n 1  36.40n 0  36.42n 1  36.44n 0  36.46n 1  36.48n 0  36.50n 1  36.52n 0
+ 36.54n 1  36.56n 0  36.58n 1  36.60n 0  36.62n 1  36.64n 0  36.66n 1  36.68n 0
+ 36.70n 1  36.72n 0  36.74n 1  36.76n 0  36.78n 1  36.80n 0  36.82n 1  36.84n 0
+ 36.86n 1  36.88n 0  36.90n 1  36.92n 0  36.94n 1  36.96n 0  36.98n 1  37.00n 0
+ 37.02n 1  37.04n 0  37.06n 1  37.08n 0  37.10n 1  37.12n 0  37.14n 1  37.16n 0
+ 37.18n 1  37.20n 0  37.22n 1  37.24n 0  37.26n 1  37.28n 0  37.30n 1  37.32n 0
+ 37.34n 1  37.36n 0  37.38n 1  37.40n 0  37.42n 1  37.44n 0  37.46n 1  37.48n 0
+ 37.50n 1  37.52n 0  37.54n 1  37.56n 0  37.58n 1  37.60n 0  37.62n 1  37.64n 0
+ 37.66n 1  37.68n 0  37.70n 1  37.72n 0  37.74n 1  37.76n 0  37.78n 1  37.80n 0
+ 37.82n 1  37.84n 0  37.86n 1  37.88n 0  37.90n 1  37.92n 0  37.94n 1  37.96n 0
+ 37.98n 1  38.00n 0  38.02n 1  38.04n 0  38.06n 1  38.08n 0  38.10n 1  38.12n 0
+ 38.14n 1  38.16n 0  38.18n 1  38.20n 0  38.22n 1  38.24n 0  38.26n 1  38.28n 0
+ 38.30n 1  38.32n 0  38.34n 1  38.36n 0  38.38n 1  38.40n 0  38.42n 1  38.44n 0
+ 38.46n 1  38.48n 0  38.50n 1  38.52n 0  38.54n 1  38.56n 0  38.58n 1  38.60n 0
+ 38.62n 1  38.64n 0  38.66n 1  38.68n 0  38.70n 1  38.72n 0  38.74n 1  38.76n 0
+ 38.78n 1  38.80n 0  38.82n 1  38.84n 0  38.86n 1  38.88n 0  38.90n 1  38.92n 0
+ 38.94n 1  38.96n 0  38.98n 1  39.00n 0  39.02n 1  39.04n 0  39.06n 1  39.08n 0
+ 39.10n 1  39.12n 0  39.14n 1  39.16n 0  39.18n 1  39.20n 0  39.22n 1  39.24n 0
+ 39.26n 1  39.28n 0  39.30n 1  39.32n 0  39.34n 1  39.36n 0  39.38n 1  39.40n 0
+ 39.42n 1  39.44n 0  39.46n 1  39.48n 0  39.50n 1  39.52n 0  39.54n 1  39.56n 0
+ 39.58n 1  39.60n 0  39.62n 1  39.64n 0  39.66n 1  39.68n 0  39.70n 1  39.72n 0
+ 39.74n 1  39.76n 0  39.78n 1  39.80n 0  39.82n 1  39.84n 0  39.86n 1  39.88n 0
+ 39.90n 1  39.92n 0  39.94n 1  39.96n 0  39.98n 1  40.00n 0  40.02n 1  40.04n 0
+ 40.06n 1  40.08n 0  40.10n 1  40.12n 0  40.14n 1  40.16n 0  40.18n 1  40.20n 0
+ 40.22n 1  40.24n 0  40.26n 1  40.28n 0  40.30n 1  40.32n 0  40.34n 1  40.36n 0
+ 40.38n 1  40.40n 0  40.42n 1  40.44n 0  40.46n 1  40.48n 0  40.50n 1  40.52n 0
+ 40.54n 1  40.56n 0  40.58n 1  40.60n 0  40.62n 1  40.64n 0  40.66n 1  40.68n 0
+ 40.70n 1  40.72n 0  40.74n 1  40.76n 0  40.78n 1  40.80n 0  40.82n 1  40.84n 0
+ 40.86n 1  40.88n 0  40.90n 1  40.92n 0  40.94n 1  40.96n 0  40.98n 1  41.00n 0
+ 41.02n 1  41.04n 0  41.06n 1  41.08n 0  41.10n 1  41.12n 0  41.14n 1  41.16n 0
+ 41.18n 1  41.20n 0  41.22n 1  41.24n 0  41.26n 1  41.28n 0  41.30n 1  41.32n 0
+ 41.34n 1  41.36n 0  41.38n 1  41.40n 0  41.42n 1  41.44n 0  41.46n 1  41.48n 0
+ 41.50n 1  41.52n 0  41.54n 1  41.56n 0  41.58n 1  41.60n 0  41.62n 1  41.64n 0
+ 41.66n 1  41.68n 0  41.70n 1  41.72n 0  41.74n 1  41.76n 0  41.78n 1  41.80n 0
+ 41.82n 1  41.84n 0  41.86n 1  41.88n 0  41.90n 1  41.92n 0  41.94n 1  41.96n 0
+ 41.98n 1  42.00n 0  42.02n 1  42.04n 0  42.06n 1  42.08n 0  42.10n 1  42.12n 0
+ 42.14n 1  42.16n 0  42.18n 1  42.20n 0  42.22n 1  42.24n 0  42.26n 1  42.28n 0
+ 42.30n 1  42.32n 0  42.34n 1  42.36n 0  42.38n 1  42.40n 0  42.42n 1  42.44n 0
+ 42.46n 1  42.48n 0  42.50n 1  42.52n 0  42.54n 1  42.56n 0  42.58n 1  42.60n 0
+ 42.62n 1  42.64n 0  42.66n 1  42.68n 0  42.70n 1  42.72n 0  42.74n 1  42.76n 0
+ 42.78n 1  42.80n 0  42.82n 1  42.84n 0  42.86n 1  42.88n 0  42.90n 1  42.92n 0
+ 42.94n 1  42.96n 0  42.98n 1  43.00n 0  43.02n 1  43.04n 0  43.06n 1  43.08n 0
+ 43.10n 1  43.12n 0  43.14n 1  43.16n 0  43.18n 1  43.20n 0  43.22n 1  43.24n 0
+ 43.26n 1  43.28n 0  43.30n 1  43.32n 0  43.34n 1  43.36n 0  43.38n 1  43.40n 0
+ 43.42n 1  43.44n 0  43.46n 1  43.48n 0  43.50n 1  43.52n 0  43.54n 1  43.56n 0
+ 43.58n 1  43.60n 0  43.62n 1  43.64n 0  43.66n 1  43.68n 0  43.70n 1  43.72n 0
+ 43.74n 1  43.76n 0  43.78n 1  43.80n 0  43.82n 1  43.84n 0  43.86n 1  43.88n 0
+ 43.90n 1  43.92n 0  43.94n 1  43.96n 0  43.98n 1  44.00n 0  44.02n 1  44.04n 0
+ 44.06n 1  44.08n 0  44.10n 1  44.12n 0  44.14n 1  44.16n 0  44.18n 1  44.20n 0
+ 44.22n 1  44.24n 0  44.26n 1  44.28n 0  44.30n 1  44.32n 0  44.34n 1  44.36n 0
+ 44.38n 1  44.40n 0  44.42n 1  44.44n 0  44.46n 1  44.48n 0  44.50n 1  44.52n 0
+ 44.54n 1  44.56n 0  44.58n 1  44.60n 0  44.62n 1  44.64n 0  44.66n 1  44.68n 0
+ 44.70n 1  44.72n 0  44.74n 1  44.76n 0  44.78n 1  44.80n 0  44.82n 1  44.84n 0
+ 44.86n 1  44.88n 0  44.90n 1  44.92n 0  44.94n 1  44.96n 0  44.98n 1  45.00n 0
+ 45.02n 1  45.04n 0  45.06n 1  45.08n 0  45.10n 1  45.12n 0  45.14n 1  45.16n 0
+ 45.18n 1  45.20n 0  45.22n 1  45.24n 0  45.26n 1  45.28n 0  45.30n 1  45.32n 0
+ 45.34n 1  45.36n 0  45.38n 1  45.40n 0  45.42n 1  45.44n 0  45.46n 1  45.48n 0
+ 45.50n 1  45.52n 0  45.54n 1  45.56n 0  45.58n 1  45.60n 0  45.62n 1  45.64n 0
+ 45.66n 1  45.68n 0  45.70n 1  45.72n 0  45.74n 1  45.76n 0  45.78n 1  45.80n 0
+ 45.82n 1  45.84n 0  45.86n 1  45.88n 0  45.90n 1  45.92n 0  45.94n 1  45.96n 0
+ 45.98n 1  46.00n 0  46.02n 1  46.04n 0  46.06n 1  46.08n 0  46.10n 1  46.12n 0
+ 46.14n 1  46.16n 0  46.18n 1  46.20n 0  46.22n 1  46.24n 0  46.26n 1  46.28n 0
+ 46.30n 1  46.32n 0  46.34n 1  46.36n 0  46.38n 1  46.40n 0  46.42n 1  46.44n 0
+ 46.46n 1  46.48n 0  46.50n 1  46.52n 0  46.54n 1  46.56n 0  46.58n 1  46.60n 0
+ 46.62n 1  46.64n 0  46.66n 1  46.68n 0  46.70n 1  46.72n 0  46.74n 1  46.76n 0
+ 46.78n 1  46.80n 0  46.82n 1  46.84n 0  46.86n 1  46.88n 0  46.90n 1  46.92n 0
+ 46.94n 1  46.96n 0  46.98n 1  47.00n 0  47.02n 1  47.04n 0  47.06n 1  47.08n 0
+ 47.10n 1  47.12n 0  47.14n 1  47.16n 0  47.18n 1  47.20n 0  47.22n 1  47.24n 0
+ 47.26n 1  47.28n 0  47.30n 1  47.32n 0  47.34n 1  47.36n 0  47.38n 1  47.40n 0
+ 47.42n 1  47.44n 0  47.46n 1  47.48n 0  47.50n 1  47.52n 0  47.54n 1  47.56n 0
+ 47.58n 1  47.60n 0  47.62n 1  47.64n 0  47.66n 1  47.68n 0  47.70n 1  47.72n 0
+ 47.74n 1  47.76n 0  47.78n 1  47.80n 0  47.82n 1  47.84n 0  47.86n 1  47.88n 0
+ 47.90n 1  47.92n 0  47.94n 1  47.96n 0  47.98n 1  48.00n 0  48.02n 1  48.04n 0
+ 48.06n 1  48.08n 0  48.10n 1  48.12n 0  48.14n 1  48.16n 0  48.18n 1  48.20n 0
+ 48.22n 1  48.24n 0  48.26n 1  48.28n 0  48.30n 1  48.32n 0  48.34n 1  48.36n 0
+ 48.38n 1  48.40n 0  48.42n 1  48.44n 0  48.46n 1  48.48n 0  48.50n 1  48.52n 0
+ 48.54n 1  48.56n 0  48.58n 1  48.60n 0  48.62n 1  48.64n 0  48.66n 1  48.68n 0
+ 48.70n 1  48.72n 0  48.74n 1  48.76n 0  48.78n 1  48.80n 0  48.82n 1  48.84n 0
+ 48.86n 1  48.88n 0  48.90n 1  48.92n 0  48.94n 1  48.96n 0  48.98n 1  49.00n 0
+ 49.02n 1  49.04n 0  49.06n 1  49.08n 0  49.10n 1  49.12n 0  49.14n 1  49.16n 0
+ 49.18n 1  49.20n 0  49.22n 1  49.24n 0  49.26n 1  49.28n 0  49.30n 1  49.32n 0
+ 49.34n 1  49.36n 0  49.38n 1  49.40n 0  49.42n 1  49.44n 0  49.46n 1  49.48n 0
+ 49.50n 1  49.52n 0  49.54n 1  49.56n 0  49.58n 1  49.60n 0  49.62n 1  49.64n 0
+ 49.66n 1  49.68n 0  49.70n 1  49.72n 0  49.74n 1  49.76n 0  49.78n 1  49.80n 0
+ 49.82n 1  49.84n 0  49.86n 1  49.88n 0  49.90n 1  49.92n 0  49.94n 1  49.96n 0
+ 49.98n 1  50.00n 0  50.02n 1  50.04n 0  50.06n 1  50.08n 0  50.10n 1  50.12n 0
+ 50.14n 1  50.16n 0  50.18n 1  50.20n 0  50.22n 1  50.24n 0  50.26n 1  50.28n 0
+ 50.30n 1  50.32n 0  50.34n 1  50.36n 0  50.38n 1  50.40n 0  50.42n 1  50.44n 0
+ 50.46n 1  50.48n 0  50.50n 1  50.52n 0  50.54n 1  50.56n 0  50.58n 1  50.60n 0
+ 50.62n 1  50.64n 0  50.66n 1  50.68n 0  50.70n 1  50.72n 0  50.74n 1  50.76n 0
+ 50.78n 1  50.80n 0  50.82n 1  50.84n 0  50.86n 1  50.88n 0  50.90n 1  50.92n 0
+ 50.94n 1  50.96n 0  50.98n 1  51.00n 0  51.02n 1  51.04n 0  51.06n 1  51.08n 0
+ 51.10n 1  51.12n 0  51.14n 1  51.16n 0  51.18n 1  51.20n 0  51.22n 1  51.24n 0
+ 51.26n 1  51.28n 0  51.30n 1  51.32n 0  51.34n 1  51.36n 0  51.38n 1  51.40n 0
+ 51.42n 1  51.44n 0  51.46n 1  51.48n 0  51.50n 1  51.52n 0  51.54n 1  51.56n 0
+ 51.58n 1  51.60n 0  51.62n 1  51.64n 0  51.66n 1  51.68n 0  51.70n 1  51.72n 0
+ 51.74n 1  51.76n 0  51.78n 1  51.80n 0  51.82n 1  51.84n 0  51.86n 1  51.88n 0
+ 51.90n 1  51.92n 0  51.94n 1  51.96n 0  51.98n 1  52.00n 0  52.02n 1  52.04n 0
+ 52.06n 1  52.08n 0  52.10n 1  52.12n 0  52.14n 1  52.16n 0  52.18n 1  52.20n 0
+ 52.22n 1  52.24n 0  52.26n 1  52.28n 0  52.30n 1  52.32n 0  52.34n 1  52.36n 0
+ 52.38n 1  52.40n 0  52.42n 1  52.44n 0  52.46n 1  52.48n 0  52.50n 1  52.52n 0
+ 52.54n 1  52.56n 0  52.58n 1  52.60n 0  52.62n 1  52.64n 0  52.66n 1  52.68n 0
+ 52.70n 1  52.72n 0  52.74n 1  52.76n 0  52.78n 1  52.80n 0  52.82n 1  52.84n 0
+ 52.86n 1  52.88n 0  52.90n 1  52.92n 0  52.94n 1  52.96n 0  52.98n 1  53.00n 0
+ 53.02n 1  53.04n 0  53.06n 1  53.08n 0  53.10n 1  53.12n 0  53.14n 1  53.16n 0
+ 53.18n 1  53.20n 0  53.22n 1  53.24n 0  53.26n 1  53.28n 0  53.30n 1  53.32n 0
+ 53.34n 1  53.36n 0  53.38n 1  53.40n 0  53.42n 1  53.44n 0  53.46n 1  53.48n 0
+ 53.50n 1  53.52n 0  53.54n 1  53.56n 0  53.58n 1  53.60n 0  53.62n 1  53.64n 0
+ 53.66n 1  53.68n 0  53.70n 1  53.72n 0  53.74n 1  53.76n 0  53.78n 1  53.80n 0
+ 53.82n 1  53.84n 0  53.86n 1  53.88n 0  53.90n 1  53.92n 0  53.94n 1  53.96n 0
+ 53.98n 1  54.00n 0  54.02n 1  54.04n 0  54.06n 1  54.08n 0  54.10n 1  54.12n 0
+ 54.14n 1  54.16n 0  54.18n 1  54.20n 0  54.22n 1  54.24n 0  54.26n 1  54.28n 0
+ 54.30n 1  54.32n 0  54.34n 1  54.36n 0  54.38n 1  54.40n 0  54.42n 1  54.44n 0
+ 54.46n 1  54.48n 0  54.50n 1  54.52n 0  54.54n 1  54.56n 0  54.58n 1  54.60n 0
+ 54.62n 1  54.64n 0  54.66n 1  54.68n 0  54.70n 1  54.72n 0  54.74n 1  54.76n 0
+ 54.78n 1  54.80n 0  54.82n 1  54.84n 0  54.86n 1  54.88n 0  54.90n 1  54.92n 0
+ 54.94n 1  54.96n 0  54.98n 1  55.00n 0  55.02n 1  55.04n 0  55.06n 1  55.08n 0
+ 55.10n 1  55.12n 0  55.14n 1  55.16n 0  55.18n 1  55.20n 0  55.22n 1  55.24n 0
+ 55.26n 1  55.28n 0  55.30n 1  55.32n 0  55.34n 1  55.36n 0  55.38n 1  55.40n 0
+ 55.42n 1  55.44n 0  55.46n 1  55.48n 0  55.50n 1  55.52n 0  55.54n 1  55.56n 0
+ 55.58n 1  55.60n 0  55.62n 1  55.64n 0  55.66n 1  55.68n 0  55.70n 1  55.72n 0
+ 55.74n 1  55.76n 0  55.78n 1  55.80n 0  55.82n 1  55.84n 0  55.86n 1  55.88n 0
+ 55.90n 1  55.92n 0  55.94n 1  55.96n 0  55.98n 1  56.00n 0  56.02n 1  56.04n 0
+ 56.06n 1  56.08n 0  56.10n 1  56.12n 0  56.14n 1  56.16n 0  56.18n 1  56.20n 0
+ 56.22n 1  56.24n 0  56.26n 1  56.28n 0  56.30n 1  56.32n 0  56.34n 1  56.36n 0
+ 56.38n 1  56.40n 0  56.42n 1  56.44n 0  56.46n 1  56.48n 0  56.50n 1  56.52n 0
+ 56.54n 1  56.56n 0  56.58n 1  56.60n 0  56.62n 1  56.64n 0  56.66n 1  56.68n 0
+ 56.70n 1  56.72n 0  56.74n 1  56.76n 0  56.78n 1  56.80n 0  56.82n 1  56.84n 0
+ 56.86n 1  56.88n 0  56.90n 1  56.92n 0  56.94n 1  56.96n 0  56.98n 1  57.00n 0
+ 57.02n 1  57.04n 0  57.06n 1  57.08n 0  57.10n 1  57.12n 0  57.14n 1  57.16n 0
+ 57.18n 1  57.20n 0  57.22n 1  57.24n 0  57.26n 1  57.28n 0  57.30n 1  57.32n 0
+ 57.34n 1  57.36n 0  57.38n 1  57.40n 0  57.42n 1  57.44n 0  57.46n 1  57.48n 0
+ 57.50n 1  57.52n 0  57.54n 1  57.56n 0  57.58n 1  57.60n 0  57.62n 1  57.64n 0
+ 57.66n 1  57.68n 0  57.70n 1  57.72n 0  57.74n 1  57.76n 0  57.78n 1  57.80n 0
+ 57.82n 1  57.84n 0  57.86n 1  57.88n 0  57.90n 1  57.92n 0  57.94n 1  57.96n 0
+ 57.98n 1  58.00n 0  58.02n 1  58.04n 0  58.06n 1  58.08n 0  58.10n 1  58.12n 0
+ 58.14n 1  58.16n 0  58.18n 1  58.20n 0  58.22n 1  58.24n 0  58.26n 1  58.28n 0
+ 58.30n 1  58.32n 0  58.34n 1  58.36n 0  58.38n 1  58.40n 0  58.42n 1  58.44n 0
+ 58.46n 1  58.48n 0  58.50n 1  58.52n 0  58.54n 1  58.56n 0  58.58n 1  58.60n 0
+ 58.62n 1  58.64n 0  58.66n 1  58.68n 0  58.70n 1  58.72n 0  58.74n 1  58.76n 0
+ 58.78n 1  58.80n 0  58.82n 1  58.84n 0  58.86n 1  58.88n 0  58.90n 1  58.92n 0
+ 58.94n 1  58.96n 0  58.98n 1  59.00n 0  59.02n 1  59.04n 0  59.06n 1  59.08n 0
+ 59.10n 1  59.12n 0  59.14n 1  59.16n 0  59.18n 1  59.20n 0  59.22n 1  59.24n 0
+ 59.26n 1  59.28n 0  59.30n 1  59.32n 0  59.34n 1  59.36n 0  59.38n 1  59.40n 0
+ 59.42n 1  59.44n 0  59.46n 1  59.48n 0  59.50n 1  59.52n 0  59.54n 1  59.56n 0
+ 59.58n 1  59.60n 0  59.62n 1  59.64n 0  59.66n 1  59.68n 0  59.70n 1  59.72n 0
+ 59.74n 1  59.76n 0  59.78n 1  59.80n 0  59.82n 1  59.84n 0  59.86n 1  59.88n 0
+ 59.90n 1  59.92n 0  59.94n 1  59.96n 0  59.98n 1  60.00n 0  60.02n 1  60.04n 0
+ 60.06n 1  60.08n 0  60.10n 1  60.12n 0  60.14n 1  60.16n 0  60.18n 1  60.20n 0
+ 60.22n 1  60.24n 0  60.26n 1  60.28n 0  60.30n 1  60.32n 0  60.34n 1  60.36n 0
+ 60.38n 1  60.40n 0  60.42n 1  60.44n 0  60.46n 1  60.48n 0  60.50n 1  60.52n 0
+ 60.54n 1  60.56n 0  60.58n 1  60.60n 0  60.62n 1  60.64n 0  60.66n 1  60.68n 0
+ 60.70n 1  60.72n 0  60.74n 1  60.76n 0  60.78n 1  60.80n 0  60.82n 1  60.84n 0
+ 60.86n 1  60.88n 0  60.90n 1  60.92n 0  60.94n 1  60.96n 0  60.98n 1  61.00n 0
+ 61.02n 1  61.04n 0  61.06n 1  61.08n 0  61.10n 1  61.12n 0  61.14n 1  61.16n 0
+ 61.18n 1  61.20n 0  61.22n 1  61.24n 0  61.26n 1  61.28n 0  61.30n 1  61.32n 0
+ 61.34n 1  61.36n 0  61.38n 1  61.40n 0  61.42n 1  61.44n 0  61.46n 1  61.48n 0
+ 61.50n 1  61.52n 0  61.54n 1  61.56n 0  61.58n 1  61.60n 0  61.62n 1  61.64n 0
+ 61.66n 1  61.68n 0  61.70n 1  61.72n 0  61.74n 1  61.76n 0  61.78n 1  61.80n 0
+ 61.82n 1  61.84n 0  61.86n 1  61.88n 0  61.90n 1  61.92n 0  61.94n 1  61.96n 0
+ 61.98n 1  62.00n 0  62.02n 1  62.04n 0  62.06n 1  62.08n 0  62.10n 1  62.12n 0
+ 62.14n 1  62.16n 0  62.18n 1  62.20n 0  62.22n 1  62.24n 0  62.26n 1  62.28n 0
+ 62.30n 1  62.32n 0  62.34n 1  62.36n 0  62.38n 1  62.40n 0  62.42n 1  62.44n 0
+ 62.46n 1  62.48n 0  62.50n 1  62.52n 0  62.54n 1  62.56n 0  62.58n 1  62.60n 0
+ 62.62n 1  62.64n 0  62.66n 1  62.68n 0  62.70n 1  62.72n 0  62.74n 1  62.76n 0
+ 62.78n 1  62.80n 0  62.82n 1  62.84n 0  62.86n 1  62.88n 0  62.90n 1  62.92n 0
+ 62.94n 1  62.96n 0  62.98n 1  63.00n 0  63.02n 1  63.04n 0  63.06n 1  63.08n 0
+ 63.10n 1  63.12n 0  63.14n 1  63.16n 0  63.18n 1  63.20n 0  63.22n 1  63.24n 0
+ 63.26n 1  63.28n 0  63.30n 1  63.32n 0  63.34n 1  63.36n 0  63.38n 1  63.40n 0
+ 63.42n 1  63.44n 0  63.46n 1  63.48n 0  63.50n 1  63.52n 0  63.54n 1  63.56n 0
+ 63.58n 1  63.60n 0  63.62n 1  63.64n 0  63.66n 1  63.68n 0  63.70n 1  63.72n 0
+ 63.74n 1  63.76n 0  63.78n 1  63.80n 0  63.82n 1  63.84n 0  63.86n 1  63.88n 0
+ 63.90n 1  63.92n 0  63.94n 1  63.96n 0  63.98n 1  64.00n 0  64.02n 1  64.04n 0
+ 64.06n 1  64.08n 0  64.10n 1  64.12n 0  64.14n 1  64.16n 0  64.18n 1  64.20n 0
+ 64.22n 1  64.24n 0  64.26n 1  64.28n 0  64.30n 1  64.32n 0  64.34n 1  64.36n 0
+ 64.38n 1  64.40n 0  64.42n 1  64.44n 0  64.46n 1  64.48n 0  64.50n 1  64.52n 0
+ 64.54n 1  64.56n 0  64.58n 1  64.60n 0  64.62n 1  64.64n 0  64.66n 1  64.68n 0
+ 64.70n 1  64.72n 0  64.74n 1  64.76n 0  64.78n 1  64.80n 0  64.82n 1  64.84n 0
+ 64.86n 1  64.88n 0  64.90n 1  64.92n 0  64.94n 1  64.96n 0  64.98n 1  65.00n 0
+ 65.02n 1  65.04n 0  65.06n 1  65.08n 0  65.10n 1  65.12n 0  65.14n 1  65.16n 0
+ 65.18n 1  65.20n 0  65.22n 1  65.24n 0  65.26n 1  65.28n 0  65.30n 1  65.32n 0
+ 65.34n 1  65.36n 0  65.38n 1  65.40n 0  65.42n 1  65.44n 0  65.46n 1  65.48n 0
+ 65.50n 1  65.52n 0  65.54n 1  65.56n 0  65.58n 1  65.60n 0  65.62n 1  65.64n 0
+ 65.66n 1  65.68n 0  65.70n 1  65.72n 0  65.74n 1  65.76n 0  65.78n 1  65.80n 0
+ 65.82n 1  65.84n 0  65.86n 1  65.88n 0  65.90n 1  65.92n 0  65.94n 1  65.96n 0
+ 65.98n 1  66.00n 0  136.80n 0  136.82n 1  136.84n 0  136.86n 1  136.88n 0  136.90n 1
+ 136.92n 0  136.94n 1  136.96n 0  136.98n 1  137.00n 0  137.02n 1  137.04n 0  137.06n 1
+ 137.08n 0  137.10n 1  137.12n 0  137.14n 1  137.16n 0  137.18n 1  137.20n 0  137.22n 1
+ 137.24n 0  137.26n 1  137.28n 0  137.30n 1  137.32n 0  137.34n 1  137.36n 0  137.38n 1
+ 137.40n 0  137.42n 1  137.44n 0  137.46n 1  137.48n 0  137.50n 1  137.52n 0  137.54n 1
+ 137.56n 0  137.58n 1  137.60n 0  137.62n 1  137.64n 0  137.66n 1  137.68n 0  137.70n 1
+ 137.72n 0  137.74n 1  137.76n 0  137.78n 1  137.80n 0  137.82n 1  137.84n 0  137.86n 1
+ 137.88n 0  137.90n 1  137.92n 0  137.94n 1  137.96n 0  137.98n 1  138.00n 0  138.02n 1
+ 138.04n 0  138.06n 1  138.08n 0  138.10n 1  138.12n 0  138.14n 1  138.16n 0  138.18n 1
+ 138.20n 0  138.22n 1  138.24n 0  138.26n 1  138.28n 0  138.30n 1  138.32n 0  138.34n 1
+ 138.36n 0  138.38n 1  138.40n 0  138.42n 1  138.44n 0  138.46n 1  138.48n 0  138.50n 1
+ 138.52n 0  138.54n 1  138.56n 0  138.58n 1  138.60n 0  138.62n 1  138.64n 0  138.66n 1
+ 138.68n 0  138.70n 1  138.72n 0  138.74n 1  138.76n 0  138.78n 1  138.80n 0  138.82n 1
+ 138.84n 0  138.86n 1  138.88n 0  138.90n 1  138.92n 0  138.94n 1  138.96n 0  138.98n 1
+ 139.00n 0  139.02n 1  139.04n 0  139.06n 1  139.08n 0  139.10n 1  139.12n 0  139.14n 1
+ 139.16n 0  139.18n 1  139.20n 0  139.22n 1  139.24n 0  139.26n 1  139.28n 0  139.30n 1
+ 139.32n 0  139.34n 1  139.36n 0  139.38n 1  139.40n 0  139.42n 1  139.44n 0  139.46n 1
+ 139.48n 0  139.50n 1  139.52n 0  139.54n 1  139.56n 0  139.58n 1  139.60n 0  139.62n 1
+ 139.64n 0  139.66n 1  139.68n 0  139.70n 1  139.72n 0  139.74n 1  139.76n 0  139.78n 1
+ 139.80n 0  139.82n 1  139.84n 0  139.86n 1  139.88n 0  139.90n 1  139.92n 0  139.94n 1
+ 139.96n 0  139.98n 1  140.00n 0  140.02n 1  140.04n 0  140.06n 1  140.08n 0  140.10n 1
+ 140.12n 0  140.14n 1  140.16n 0  140.18n 1  140.20n 0  140.22n 1  140.24n 0  140.26n 1
+ 140.28n 0  140.30n 1  140.32n 0  140.34n 1  140.36n 0  140.38n 1  140.40n 0  140.42n 1
+ 140.44n 0  140.46n 1  140.48n 0  140.50n 1  140.52n 0  140.54n 1  140.56n 0  140.58n 1
+ 140.60n 0  140.62n 1  140.64n 0  140.66n 1  140.68n 0  140.70n 1  140.72n 0  140.74n 1
+ 140.76n 0  140.78n 1  140.80n 0  140.82n 1  140.84n 0  140.86n 1  140.88n 0  140.90n 1
+ 140.92n 0  140.94n 1  140.96n 0  140.98n 1  141.00n 0  141.02n 1  141.04n 0  141.06n 1
+ 141.08n 0  141.10n 1  141.12n 0  141.14n 1  141.16n 0  141.18n 1  141.20n 0  141.22n 1
+ 141.24n 0  141.26n 1  141.28n 0  141.30n 1  141.32n 0  141.34n 1  141.36n 0  141.38n 1
+ 141.40n 0  141.42n 1  141.44n 0  141.46n 1  141.48n 0  141.50n 1  141.52n 0  141.54n 1
+ 141.56n 0  141.58n 1  141.60n 0  141.62n 1  141.64n 0  141.66n 1  141.68n 0  141.70n 1
+ 141.72n 0  141.74n 1  141.76n 0  141.78n 1  141.80n 0  141.82n 1  141.84n 0  141.86n 1
+ 141.88n 0  141.90n 1  141.92n 0  141.94n 1  141.96n 0  141.98n 1  142.00n 0  142.02n 1
+ 142.04n 0  142.06n 1  142.08n 0  142.10n 1  142.12n 0  142.14n 1  142.16n 0  142.18n 1
+ 142.20n 0  142.22n 1  142.24n 0  142.26n 1  142.28n 0  142.30n 1  142.32n 0  142.34n 1
+ 142.36n 0  142.38n 1  142.40n 0  142.42n 1  142.44n 0  142.46n 1  142.48n 0  142.50n 1
+ 142.52n 0  142.54n 1  142.56n 0  142.58n 1  142.60n 0  142.62n 1  142.64n 0  142.66n 1
+ 142.68n 0  142.70n 1  142.72n 0  142.74n 1  142.76n 0  142.78n 1  142.80n 0  142.82n 1
+ 142.84n 0  142.86n 1  142.88n 0  142.90n 1  142.92n 0  142.94n 1  142.96n 0  142.98n 1
+ 143.00n 0  143.02n 1  143.04n 0  143.06n 1  143.08n 0  143.10n 1  143.12n 0  143.14n 1
+ 143.16n 0  143.18n 1  143.20n 0  143.22n 1  143.24n 0  143.26n 1  143.28n 0  143.30n 1
+ 143.32n 0  143.34n 1  143.36n 0  143.38n 1  143.40n 0  143.42n 1  143.44n 0  143.46n 1
+ 143.48n 0  143.50n 1  143.52n 0  143.54n 1  143.56n 0  143.58n 1  143.60n 0  143.62n 1
+ 143.64n 0  143.66n 1  143.68n 0  143.70n 1  143.72n 0  143.74n 1  143.76n 0  143.78n 1
+ 143.80n 0  143.82n 1  143.84n 0  143.86n 1  143.88n 0  143.90n 1  143.92n 0  143.94n 1
+ 143.96n 0  143.98n 1  144.00n 0  144.02n 1  144.04n 0  144.06n 1  144.08n 0  144.10n 1
+ 144.12n 0  144.14n 1  144.16n 0  144.18n 1  144.20n 0  144.22n 1  144.24n 0  144.26n 1
+ 144.28n 0  144.30n 1  144.32n 0  144.34n 1  144.36n 0  144.38n 1  144.40n 0  144.42n 1
+ 144.44n 0  144.46n 1  144.48n 0  144.50n 1  144.52n 0  144.54n 1  144.56n 0  144.58n 1
+ 144.60n 0  144.62n 1  144.64n 0  144.66n 1  144.68n 0  144.70n 1  144.72n 0  144.74n 1
+ 144.76n 0  144.78n 1  144.80n 0  144.82n 1  144.84n 0  144.86n 1  144.88n 0  144.90n 1
+ 144.92n 0  144.94n 1  144.96n 0  144.98n 1  145.00n 0  145.02n 1  145.04n 0  145.06n 1
+ 145.08n 0  145.10n 1  145.12n 0  145.14n 1  145.16n 0  145.18n 1  145.20n 0  145.22n 1
+ 145.24n 0  145.26n 1  145.28n 0  145.30n 1  145.32n 0  145.34n 1  145.36n 0  145.38n 1
+ 145.40n 0  145.42n 1  145.44n 0  145.46n 1  145.48n 0  145.50n 1  145.52n 0  145.54n 1
+ 145.56n 0  145.58n 1  145.60n 0  145.62n 1  145.64n 0  145.66n 1  145.68n 0  145.70n 1
+ 145.72n 0  145.74n 1  145.76n 0  145.78n 1  145.80n 0  145.82n 1  145.84n 0  145.86n 1
+ 145.88n 0  145.90n 1  145.92n 0  145.94n 1  145.96n 0  145.98n 1  146.00n 0  226.80n 0
+ 226.82n 1  226.84n 0  226.86n 1  226.88n 0  226.90n 1  226.92n 0  226.94n 1  226.96n 0
+ 226.98n 1  227.00n 0  227.02n 1  227.04n 0  227.06n 1  227.08n 0  227.10n 1  227.12n 0
+ 227.14n 1  227.16n 0  227.18n 1  227.20n 0  227.22n 1  227.24n 0  227.26n 1  227.28n 0
+ 227.30n 1  227.32n 0  227.34n 1  227.36n 0  227.38n 1  227.40n 0  227.42n 1  227.44n 0
+ 227.46n 1  227.48n 0  227.50n 1  227.52n 0  227.54n 1  227.56n 0  227.58n 1  227.60n 0
+ 227.62n 1  227.64n 0  227.66n 1  227.68n 0  227.70n 1  227.72n 0  227.74n 1  227.76n 0
+ 227.78n 1  227.80n 0  227.82n 1  227.84n 0  227.86n 1  227.88n 0  227.90n 1  227.92n 0
+ 227.94n 1  227.96n 0  227.98n 1  228.00n 0  228.02n 1  228.04n 0  228.06n 1  228.08n 0
+ 228.10n 1  228.12n 0  228.14n 1  228.16n 0  228.18n 1  228.20n 0  228.22n 1  228.24n 0
+ 228.26n 1  228.28n 0  228.30n 1  228.32n 0  228.34n 1  228.36n 0  228.38n 1  228.40n 0
+ 228.42n 1  228.44n 0  228.46n 1  228.48n 0  228.50n 1  228.52n 0  228.54n 1  228.56n 0
+ 228.58n 1  228.60n 0  228.62n 1  228.64n 0  228.66n 1  228.68n 0  228.70n 1  228.72n 0
+ 228.74n 1  228.76n 0  228.78n 1  228.80n 0  228.82n 1  228.84n 0  228.86n 1  228.88n 0
+ 228.90n 1  228.92n 0  228.94n 1  228.96n 0  228.98n 1  229.00n 0  229.02n 1  229.04n 0
+ 229.06n 1  229.08n 0  229.10n 1  229.12n 0  229.14n 1  229.16n 0  229.18n 1  229.20n 0
+ 229.22n 1  229.24n 0  229.26n 1  229.28n 0  229.30n 1  229.32n 0  229.34n 1  229.36n 0
+ 229.38n 1  229.40n 0  229.42n 1  229.44n 0  229.46n 1  229.48n 0  229.50n 1  229.52n 0
+ 229.54n 1  229.56n 0  229.58n 1  229.60n 0  229.62n 1  229.64n 0  229.66n 1  229.68n 0
+ 229.70n 1  229.72n 0  229.74n 1  229.76n 0  229.78n 1  229.80n 0  229.82n 1  229.84n 0
+ 229.86n 1  229.88n 0  229.90n 1  229.92n 0  229.94n 1  229.96n 0  229.98n 1  230.00n 0
+ 230.02n 1  230.04n 0  230.06n 1  230.08n 0  230.10n 1  230.12n 0  230.14n 1  230.16n 0
+ 230.18n 1  230.20n 0  230.22n 1  230.24n 0  230.26n 1  230.28n 0  230.30n 1  230.32n 0
+ 230.34n 1  230.36n 0  230.38n 1  230.40n 0  230.42n 1  230.44n 0  230.46n 1  230.48n 0
+ 230.50n 1  230.52n 0  230.54n 1  230.56n 0  230.58n 1  230.60n 0  230.62n 1  230.64n 0
+ 230.66n 1  230.68n 0  230.70n 1  230.72n 0  230.74n 1  230.76n 0  230.78n 1  230.80n 0
+ 230.82n 1  230.84n 0  230.86n 1  230.88n 0  230.90n 1  230.92n 0  230.94n 1  230.96n 0
+ 230.98n 1  231.00n 0  231.02n 1  231.04n 0  231.06n 1  231.08n 0  231.10n 1  231.12n 0
+ 231.14n 1  231.16n 0  231.18n 1  231.20n 0  231.22n 1  231.24n 0  231.26n 1  231.28n 0
+ 231.30n 1  231.32n 0  231.34n 1  231.36n 0  231.38n 1  231.40n 0  231.42n 1  231.44n 0
+ 231.46n 1  231.48n 0  231.50n 1  231.52n 0  231.54n 1  231.56n 0  231.58n 1  231.60n 0
+ 231.62n 1  231.64n 0  231.66n 1  231.68n 0  231.70n 1  231.72n 0  231.74n 1  231.76n 0
+ 231.78n 1  231.80n 0  231.82n 1  231.84n 0  231.86n 1  231.88n 0  231.90n 1  231.92n 0
+ 231.94n 1  231.96n 0  231.98n 1  232.00n 0  232.02n 1  232.04n 0  232.06n 1  232.08n 0
+ 232.10n 1  232.12n 0  232.14n 1  232.16n 0  232.18n 1  232.20n 0  232.22n 1  232.24n 0
+ 232.26n 1  232.28n 0  232.30n 1  232.32n 0  232.34n 1  232.36n 0  232.38n 1  232.40n 0
+ 232.42n 1  232.44n 0  232.46n 1  232.48n 0  232.50n 1  232.52n 0  232.54n 1  232.56n 0
+ 232.58n 1  232.60n 0  232.62n 1  232.64n 0  232.66n 1  232.68n 0  232.70n 1  232.72n 0
+ 232.74n 1  232.76n 0  232.78n 1  232.80n 0  232.82n 1  232.84n 0  232.86n 1  232.88n 0
+ 232.90n 1  232.92n 0  232.94n 1  232.96n 0  232.98n 1  233.00n 0  233.02n 1  233.04n 0
+ 233.06n 1  233.08n 0  233.10n 1  233.12n 0  233.14n 1  233.16n 0  233.18n 1  233.20n 0
+ 233.22n 1  233.24n 0  233.26n 1  233.28n 0  233.30n 1  233.32n 0  233.34n 1  233.36n 0
+ 233.38n 1  233.40n 0  233.42n 1  233.44n 0  233.46n 1  233.48n 0  233.50n 1  233.52n 0
+ 233.54n 1  233.56n 0  233.58n 1  233.60n 0  233.62n 1  233.64n 0  233.66n 1  233.68n 0
+ 233.70n 1  233.72n 0  233.74n 1  233.76n 0  233.78n 1  233.80n 0  233.82n 1  233.84n 0
+ 233.86n 1  233.88n 0  233.90n 1  233.92n 0  233.94n 1  233.96n 0  233.98n 1  234.00n 0
+ 234.02n 1  234.04n 0  234.06n 1  234.08n 0  234.10n 1  234.12n 0  234.14n 1  234.16n 0
+ 234.18n 1  234.20n 0  234.22n 1  234.24n 0  234.26n 1  234.28n 0  234.30n 1  234.32n 0
+ 234.34n 1  234.36n 0  234.38n 1  234.40n 0  234.42n 1  234.44n 0  234.46n 1  234.48n 0
+ 234.50n 1  234.52n 0  234.54n 1  234.56n 0  234.58n 1  234.60n 0  234.62n 1  234.64n 0
+ 234.66n 1  234.68n 0  234.70n 1  234.72n 0  234.74n 1  234.76n 0  234.78n 1  234.80n 0
+ 234.82n 1  234.84n 0  234.86n 1  234.88n 0  234.90n 1  234.92n 0  234.94n 1  234.96n 0
+ 234.98n 1  235.00n 0  235.02n 1  235.04n 0  235.06n 1  235.08n 0  235.10n 1  235.12n 0
+ 235.14n 1  235.16n 0  235.18n 1  235.20n 0  235.22n 1  235.24n 0  235.26n 1  235.28n 0
+ 235.30n 1  235.32n 0  235.34n 1  235.36n 0  235.38n 1  235.40n 0  235.42n 1  235.44n 0
+ 235.46n 1  235.48n 0  235.50n 1  235.52n 0  235.54n 1  235.56n 0  235.58n 1  235.60n 0
+ 235.62n 1  235.64n 0  235.66n 1  235.68n 0  235.70n 1  235.72n 0  235.74n 1  235.76n 0
+ 235.78n 1  235.80n 0  235.82n 1  235.84n 0  235.86n 1  235.88n 0  235.90n 1  235.92n 0
+ 235.94n 1  235.96n 0  235.98n 1  236.00n 0)
Rcomb   comb    0      1meg

* -----------------------------------------------------------------------------
* Run and figure
* -----------------------------------------------------------------------------
* XSPICE devices make ngspice drop trtol from 7 to 1 for the whole circuit,
* which multiplies the time points of the lines. At 7 the cold start stops
* with a time step too small while VVDD ramps, so 3 is used.
.control
set xtrtol=3
save v(vdd) v(DONE) v(VALID) v(READY) v(OVERFLOW) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5)
tran 20p 265n 0 1n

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
meas tran ready2 find v(READY) at=136.9n
meas tran ready3 find v(READY) at=226.9n

* Each capture is paired with its own DONE, and the event behind a DONE is
* the last one before it.
let ok = (tdone1 gt 7n) * (tvalid1 gt tdone1) * (tdone2 gt tvalid1)
let ok = ok * (tvalid2 gt tdone2) * (tdone3 gt tvalid2) * (tvalid3 gt tdone3)
let ok = ok * (ready2 gt half) * (ready3 gt half)
let event1 = 7n + 10n * floor((tdone1 - 7n) / 10n)
let event2 = 7n + 10n * floor((tdone2 - 7n) / 10n)
let event3 = 7n + 10n * floor((tdone3 - 7n) / 10n)
let ok = ok * (event1 lt 60n) * (abs(event2 - 137n) lt 1p) * (abs(event3 - 227n) lt 1p)

* Codes hold until the next capture, so each is read 5 ns after its strobe.
* The read averages the level over 1 ns, because find at a time point next to
* a bridge event can fail.
let read1 = tvalid1 + 5n
let last1 = tvalid1 + 6n
let read2 = tvalid2 + 5n
let last2 = tvalid2 + 6n
let read3 = tvalid3 + 5n
let last3 = tvalid3 + 6n
let over1 = -1
let bit1_0 = -1
let bit1_1 = -1
let bit1_2 = -1
let bit1_3 = -1
let bit1_4 = -1
let bit1_5 = -1
meas tran over1 avg v(OVERFLOW) from=$&read1 to=$&last1
meas tran bit1_0 avg v(CODE0) from=$&read1 to=$&last1
meas tran bit1_1 avg v(CODE1) from=$&read1 to=$&last1
meas tran bit1_2 avg v(CODE2) from=$&read1 to=$&last1
meas tran bit1_3 avg v(CODE3) from=$&read1 to=$&last1
meas tran bit1_4 avg v(CODE4) from=$&read1 to=$&last1
meas tran bit1_5 avg v(CODE5) from=$&read1 to=$&last1
let code1 = (bit1_0 gt half) + 2 * (bit1_1 gt half) + 4 * (bit1_2 gt half)
let code1 = code1 + 8 * (bit1_3 gt half) + 16 * (bit1_4 gt half) + 32 * (bit1_5 gt half)

let over2 = -1
let bit2_0 = -1
let bit2_1 = -1
let bit2_2 = -1
let bit2_3 = -1
let bit2_4 = -1
let bit2_5 = -1
meas tran over2 avg v(OVERFLOW) from=$&read2 to=$&last2
meas tran bit2_0 avg v(CODE0) from=$&read2 to=$&last2
meas tran bit2_1 avg v(CODE1) from=$&read2 to=$&last2
meas tran bit2_2 avg v(CODE2) from=$&read2 to=$&last2
meas tran bit2_3 avg v(CODE3) from=$&read2 to=$&last2
meas tran bit2_4 avg v(CODE4) from=$&read2 to=$&last2
meas tran bit2_5 avg v(CODE5) from=$&read2 to=$&last2
let code2 = (bit2_0 gt half) + 2 * (bit2_1 gt half) + 4 * (bit2_2 gt half)
let code2 = code2 + 8 * (bit2_3 gt half) + 16 * (bit2_4 gt half) + 32 * (bit2_5 gt half)

let over3 = -1
let bit3_0 = -1
let bit3_1 = -1
let bit3_2 = -1
let bit3_3 = -1
let bit3_4 = -1
let bit3_5 = -1
meas tran over3 avg v(OVERFLOW) from=$&read3 to=$&last3
meas tran bit3_0 avg v(CODE0) from=$&read3 to=$&last3
meas tran bit3_1 avg v(CODE1) from=$&read3 to=$&last3
meas tran bit3_2 avg v(CODE2) from=$&read3 to=$&last3
meas tran bit3_3 avg v(CODE3) from=$&read3 to=$&last3
meas tran bit3_4 avg v(CODE4) from=$&read3 to=$&last3
meas tran bit3_5 avg v(CODE5) from=$&read3 to=$&last3
let code3 = (bit3_0 gt half) + 2 * (bit3_1 gt half) + 4 * (bit3_2 gt half)
let code3 = code3 + 8 * (bit3_3 gt half) + 16 * (bit3_4 gt half) + 32 * (bit3_5 gt half)

let ok = ok * (over1 gt -0.5) * (over2 gt -0.5) * (over3 gt -0.5) * (over3 lt half)
let ok = ok * (bit1_0 gt -0.5) * (bit1_1 gt -0.5) * (bit1_2 gt -0.5) * (bit1_3 gt -0.5) * (bit1_4 gt -0.5) * (bit1_5 gt -0.5)
let ok = ok * (bit2_0 gt -0.5) * (bit2_1 gt -0.5) * (bit2_2 gt -0.5) * (bit2_3 gt -0.5) * (bit2_4 gt -0.5) * (bit2_5 gt -0.5)
let ok = ok * (bit3_0 gt -0.5) * (bit3_1 gt -0.5) * (bit3_2 gt -0.5) * (bit3_3 gt -0.5) * (bit3_4 gt -0.5) * (bit3_5 gt -0.5)

* A code with its overflow flag set counts as out of range.
let near1 = (abs(code1 - code3) le 1) * (over1 lt half)
let near2 = (abs(code2 - code3) le 1) * (over2 lt half)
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
.endc

.end
