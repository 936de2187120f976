Control logic in d_cosim with its bridges, every code to every other code
* Bridges and d_cosim as in spice/pipit.spice. Every edge passes vlogic/2 at a PWL corner, so a
* timepoint sits on the threshold, as one can in the whole circuit. With skew = 0, rounding there
* puts some bits a few femtoseconds after the others, and ngspice 45's d_cosim then loses inputs or
* outputs of the step. Bit k is delayed by k * skew. Run from the project's root after make rtl.
.param vlogic=1.2 skew=0

* CODE
* written by tests/cases/cosim_simultaneous_inputs.py
Vcode3 code3_source 0 pwl(0 0 9n 0 9.025n 0.6 9.05n 1.2 24n 1.2 24.025n 0.6 24.05n 0 25n 0
+ 25.025n 0.6 25.05n 1.2 26n 1.2 26.025n 0.6 26.05n 0 27n 0 27.025n 0.6 27.05n 1.2 28n 1.2
+ 28.025n 0.6 28.05n 0 29n 0 29.025n 0.6 29.05n 1.2 30n 1.2 30.025n 0.6 30.05n 0 31n 0
+ 31.025n 0.6 31.05n 1.2 32n 1.2 32.025n 0.6 32.05n 0 33n 0 33.025n 0.6 33.05n 1.2 34n 1.2
+ 34.025n 0.6 34.05n 0 35n 0 35.025n 0.6 35.05n 1.2 36n 1.2 36.025n 0.6 36.05n 0 37n 0
+ 37.025n 0.6 37.05n 1.2 38n 1.2 38.025n 0.6 38.05n 0 39n 0 39.025n 0.6 39.05n 1.2 52n 1.2
+ 52.025n 0.6 52.05n 0 53n 0 53.025n 0.6 53.05n 1.2 54n 1.2 54.025n 0.6 54.05n 0 55n 0
+ 55.025n 0.6 55.05n 1.2 56n 1.2 56.025n 0.6 56.05n 0 57n 0 57.025n 0.6 57.05n 1.2 58n 1.2
+ 58.025n 0.6 58.05n 0 59n 0 59.025n 0.6 59.05n 1.2 60n 1.2 60.025n 0.6 60.05n 0 61n 0
+ 61.025n 0.6 61.05n 1.2 62n 1.2 62.025n 0.6 62.05n 0 63n 0 63.025n 0.6 63.05n 1.2 64n 1.2
+ 64.025n 0.6 64.05n 0 65n 0 65.025n 0.6 65.05n 1.2 66n 1.2 66.025n 0.6 66.05n 0 67n 0
+ 67.025n 0.6 67.05n 1.2 78n 1.2 78.025n 0.6 78.05n 0 79n 0 79.025n 0.6 79.05n 1.2 80n 1.2
+ 80.025n 0.6 80.05n 0 81n 0 81.025n 0.6 81.05n 1.2 82n 1.2 82.025n 0.6 82.05n 0 83n 0
+ 83.025n 0.6 83.05n 1.2 84n 1.2 84.025n 0.6 84.05n 0 85n 0 85.025n 0.6 85.05n 1.2 86n 1.2
+ 86.025n 0.6 86.05n 0 87n 0 87.025n 0.6 87.05n 1.2 88n 1.2 88.025n 0.6 88.05n 0 89n 0
+ 89.025n 0.6 89.05n 1.2 90n 1.2 90.025n 0.6 90.05n 0 91n 0 91.025n 0.6 91.05n 1.2 92n 1.2
+ 92.025n 0.6 92.05n 0 93n 0 93.025n 0.6 93.05n 1.2 102n 1.2 102.025n 0.6 102.05n 0 103n 0
+ 103.025n 0.6 103.05n 1.2 104n 1.2 104.025n 0.6 104.05n 0 105n 0 105.025n 0.6 105.05n 1.2
+ 106n 1.2 106.025n 0.6 106.05n 0 107n 0 107.025n 0.6 107.05n 1.2 108n 1.2 108.025n 0.6
+ 108.05n 0 109n 0 109.025n 0.6 109.05n 1.2 110n 1.2 110.025n 0.6 110.05n 0 111n 0 111.025n 0.6
+ 111.05n 1.2 112n 1.2 112.025n 0.6 112.05n 0 113n 0 113.025n 0.6 113.05n 1.2 114n 1.2
+ 114.025n 0.6 114.05n 0 115n 0 115.025n 0.6 115.05n 1.2 116n 1.2 116.025n 0.6 116.05n 0 117n 0
+ 117.025n 0.6 117.05n 1.2 124n 1.2 124.025n 0.6 124.05n 0 125n 0 125.025n 0.6 125.05n 1.2
+ 126n 1.2 126.025n 0.6 126.05n 0 127n 0 127.025n 0.6 127.05n 1.2 128n 1.2 128.025n 0.6
+ 128.05n 0 129n 0 129.025n 0.6 129.05n 1.2 130n 1.2 130.025n 0.6 130.05n 0 131n 0 131.025n 0.6
+ 131.05n 1.2 132n 1.2 132.025n 0.6 132.05n 0 133n 0 133.025n 0.6 133.05n 1.2 134n 1.2
+ 134.025n 0.6 134.05n 0 135n 0 135.025n 0.6 135.05n 1.2 136n 1.2 136.025n 0.6 136.05n 0 137n 0
+ 137.025n 0.6 137.05n 1.2 138n 1.2 138.025n 0.6 138.05n 0 139n 0 139.025n 0.6 139.05n 1.2
+ 144n 1.2 144.025n 0.6 144.05n 0 145n 0 145.025n 0.6 145.05n 1.2 146n 1.2 146.025n 0.6
+ 146.05n 0 147n 0 147.025n 0.6 147.05n 1.2 148n 1.2 148.025n 0.6 148.05n 0 149n 0 149.025n 0.6
+ 149.05n 1.2 150n 1.2 150.025n 0.6 150.05n 0 151n 0 151.025n 0.6 151.05n 1.2 152n 1.2
+ 152.025n 0.6 152.05n 0 153n 0 153.025n 0.6 153.05n 1.2 154n 1.2 154.025n 0.6 154.05n 0 155n 0
+ 155.025n 0.6 155.05n 1.2 156n 1.2 156.025n 0.6 156.05n 0 157n 0 157.025n 0.6 157.05n 1.2
+ 158n 1.2 158.025n 0.6 158.05n 0 159n 0 159.025n 0.6 159.05n 1.2 162n 1.2 162.025n 0.6
+ 162.05n 0 163n 0 163.025n 0.6 163.05n 1.2 164n 1.2 164.025n 0.6 164.05n 0 165n 0 165.025n 0.6
+ 165.05n 1.2 166n 1.2 166.025n 0.6 166.05n 0 167n 0 167.025n 0.6 167.05n 1.2 168n 1.2
+ 168.025n 0.6 168.05n 0 169n 0 169.025n 0.6 169.05n 1.2 170n 1.2 170.025n 0.6 170.05n 0 171n 0
+ 171.025n 0.6 171.05n 1.2 172n 1.2 172.025n 0.6 172.05n 0 173n 0 173.025n 0.6 173.05n 1.2
+ 174n 1.2 174.025n 0.6 174.05n 0 175n 0 175.025n 0.6 175.05n 1.2 176n 1.2 176.025n 0.6
+ 176.05n 0 177n 0 177.025n 0.6 177.05n 1.2 178n 1.2 178.025n 0.6 178.05n 0 179n 0 179.025n 0.6
+ 179.05n 1.2 180n 1.2 180.025n 0.6 180.05n 0 181n 0 181.025n 0.6 181.05n 1.2 182n 1.2
+ 182.025n 0.6 182.05n 0 183n 0 183.025n 0.6 183.05n 1.2 184n 1.2 184.025n 0.6 184.05n 0 185n 0
+ 185.025n 0.6 185.05n 1.2 186n 1.2 186.025n 0.6 186.05n 0 187n 0 187.025n 0.6 187.05n 1.2
+ 188n 1.2 188.025n 0.6 188.05n 0 189n 0 189.025n 0.6 189.05n 1.2 190n 1.2 190.025n 0.6
+ 190.05n 0 191n 0 191.025n 0.6 191.05n 1.2 192n 1.2 192.025n 0.6 192.05n 0) td={3 * skew}
Rcode3 code3_source code3 100
Vcode2 code2_source 0 pwl(0 0 9n 0 9.025n 0.6 9.05n 1.2 16n 1.2 16.025n 0.6 16.05n 0 17n 0
+ 17.025n 0.6 17.05n 1.2 18n 1.2 18.025n 0.6 18.05n 0 19n 0 19.025n 0.6 19.05n 1.2 20n 1.2
+ 20.025n 0.6 20.05n 0 21n 0 21.025n 0.6 21.05n 1.2 22n 1.2 22.025n 0.6 22.05n 0 23n 0
+ 23.025n 0.6 23.05n 1.2 32n 1.2 32.025n 0.6 32.05n 0 33n 0 33.025n 0.6 33.05n 1.2 34n 1.2
+ 34.025n 0.6 34.05n 0 35n 0 35.025n 0.6 35.05n 1.2 36n 1.2 36.025n 0.6 36.05n 0 37n 0
+ 37.025n 0.6 37.05n 1.2 38n 1.2 38.025n 0.6 38.05n 0 39n 0 39.025n 0.6 39.05n 1.2 44n 1.2
+ 44.025n 0.6 44.05n 0 45n 0 45.025n 0.6 45.05n 1.2 46n 1.2 46.025n 0.6 46.05n 0 47n 0
+ 47.025n 0.6 47.05n 1.2 48n 1.2 48.025n 0.6 48.05n 0 49n 0 49.025n 0.6 49.05n 1.2 50n 1.2
+ 50.025n 0.6 50.05n 0 51n 0 51.025n 0.6 51.05n 1.2 60n 1.2 60.025n 0.6 60.05n 0 61n 0
+ 61.025n 0.6 61.05n 1.2 62n 1.2 62.025n 0.6 62.05n 0 63n 0 63.025n 0.6 63.05n 1.2 64n 1.2
+ 64.025n 0.6 64.05n 0 65n 0 65.025n 0.6 65.05n 1.2 66n 1.2 66.025n 0.6 66.05n 0 67n 0
+ 67.025n 0.6 67.05n 1.2 70n 1.2 70.025n 0.6 70.05n 0 71n 0 71.025n 0.6 71.05n 1.2 72n 1.2
+ 72.025n 0.6 72.05n 0 73n 0 73.025n 0.6 73.05n 1.2 74n 1.2 74.025n 0.6 74.05n 0 75n 0
+ 75.025n 0.6 75.05n 1.2 76n 1.2 76.025n 0.6 76.05n 0 77n 0 77.025n 0.6 77.05n 1.2 86n 1.2
+ 86.025n 0.6 86.05n 0 87n 0 87.025n 0.6 87.05n 1.2 88n 1.2 88.025n 0.6 88.05n 0 89n 0
+ 89.025n 0.6 89.05n 1.2 90n 1.2 90.025n 0.6 90.05n 0 91n 0 91.025n 0.6 91.05n 1.2 92n 1.2
+ 92.025n 0.6 92.05n 0 93n 0 93.025n 0.6 93.05n 1.2 94n 1.2 94.025n 0.6 94.05n 0 95n 0
+ 95.025n 0.6 95.05n 1.2 96n 1.2 96.025n 0.6 96.05n 0 97n 0 97.025n 0.6 97.05n 1.2 98n 1.2
+ 98.025n 0.6 98.05n 0 99n 0 99.025n 0.6 99.05n 1.2 100n 1.2 100.025n 0.6 100.05n 0 101n 0
+ 101.025n 0.6 101.05n 1.2 110n 1.2 110.025n 0.6 110.05n 0 111n 0 111.025n 0.6 111.05n 1.2
+ 112n 1.2 112.025n 0.6 112.05n 0 113n 0 113.025n 0.6 113.05n 1.2 114n 1.2 114.025n 0.6
+ 114.05n 0 115n 0 115.025n 0.6 115.05n 1.2 116n 1.2 116.025n 0.6 116.05n 0 124n 0 124.025n 0.6
+ 124.05n 1.2 125n 1.2 125.025n 0.6 125.05n 0 126n 0 126.025n 0.6 126.05n 1.2 127n 1.2
+ 127.025n 0.6 127.05n 0 128n 0 128.025n 0.6 128.05n 1.2 129n 1.2 129.025n 0.6 129.05n 0 130n 0
+ 130.025n 0.6 130.05n 1.2 131n 1.2 131.025n 0.6 131.05n 0 144n 0 144.025n 0.6 144.05n 1.2
+ 145n 1.2 145.025n 0.6 145.05n 0 146n 0 146.025n 0.6 146.05n 1.2 147n 1.2 147.025n 0.6
+ 147.05n 0 148n 0 148.025n 0.6 148.05n 1.2 149n 1.2 149.025n 0.6 149.05n 0 150n 0 150.025n 0.6
+ 150.05n 1.2 151n 1.2 151.025n 0.6 151.05n 0 162n 0 162.025n 0.6 162.05n 1.2 163n 1.2
+ 163.025n 0.6 163.05n 0 164n 0 164.025n 0.6 164.05n 1.2 165n 1.2 165.025n 0.6 165.05n 0 166n 0
+ 166.025n 0.6 166.05n 1.2 167n 1.2 167.025n 0.6 167.05n 0 168n 0 168.025n 0.6 168.05n 1.2
+ 169n 1.2 169.025n 0.6 169.05n 0 178n 0 178.025n 0.6 178.05n 1.2 179n 1.2 179.025n 0.6
+ 179.05n 0 180n 0 180.025n 0.6 180.05n 1.2 181n 1.2 181.025n 0.6 181.05n 0 182n 0 182.025n 0.6
+ 182.05n 1.2 183n 1.2 183.025n 0.6 183.05n 0 184n 0 184.025n 0.6 184.05n 1.2 185n 1.2
+ 185.025n 0.6 185.05n 0 193n 0 193.025n 0.6 193.05n 1.2 200n 1.2 200.025n 0.6 200.05n 0 201n 0
+ 201.025n 0.6 201.05n 1.2 202n 1.2 202.025n 0.6 202.05n 0 203n 0 203.025n 0.6 203.05n 1.2
+ 204n 1.2 204.025n 0.6 204.05n 0 205n 0 205.025n 0.6 205.05n 1.2 206n 1.2 206.025n 0.6
+ 206.05n 0 207n 0 207.025n 0.6 207.05n 1.2 212n 1.2 212.025n 0.6 212.05n 0 213n 0 213.025n 0.6
+ 213.05n 1.2 214n 1.2 214.025n 0.6 214.05n 0 215n 0 215.025n 0.6 215.05n 1.2 216n 1.2
+ 216.025n 0.6 216.05n 0 217n 0 217.025n 0.6 217.05n 1.2 218n 1.2 218.025n 0.6 218.05n 0 219n 0
+ 219.025n 0.6 219.05n 1.2 222n 1.2 222.025n 0.6 222.05n 0 223n 0 223.025n 0.6 223.05n 1.2
+ 224n 1.2 224.025n 0.6 224.05n 0 225n 0 225.025n 0.6 225.05n 1.2 226n 1.2 226.025n 0.6
+ 226.05n 0 227n 0 227.025n 0.6 227.05n 1.2 228n 1.2 228.025n 0.6 228.05n 0 229n 0 229.025n 0.6
+ 229.05n 1.2 230n 1.2 230.025n 0.6 230.05n 0 231n 0 231.025n 0.6 231.05n 1.2 232n 1.2
+ 232.025n 0.6 232.05n 0 233n 0 233.025n 0.6 233.05n 1.2 234n 1.2 234.025n 0.6 234.05n 0 235n 0
+ 235.025n 0.6 235.05n 1.2 236n 1.2 236.025n 0.6 236.05n 0) td={2 * skew}
Rcode2 code2_source code2 100
Vcode1 code1_source 0 pwl(0 0 9n 0 9.025n 0.6 9.05n 1.2 12n 1.2 12.025n 0.6 12.05n 0 13n 0
+ 13.025n 0.6 13.05n 1.2 14n 1.2 14.025n 0.6 14.05n 0 15n 0 15.025n 0.6 15.05n 1.2 20n 1.2
+ 20.025n 0.6 20.05n 0 21n 0 21.025n 0.6 21.05n 1.2 22n 1.2 22.025n 0.6 22.05n 0 23n 0
+ 23.025n 0.6 23.05n 1.2 28n 1.2 28.025n 0.6 28.05n 0 29n 0 29.025n 0.6 29.05n 1.2 30n 1.2
+ 30.025n 0.6 30.05n 0 31n 0 31.025n 0.6 31.05n 1.2 36n 1.2 36.025n 0.6 36.05n 0 37n 0
+ 37.025n 0.6 37.05n 1.2 38n 1.2 38.025n 0.6 38.05n 0 39n 0 39.025n 0.6 39.05n 1.2 40n 1.2
+ 40.025n 0.6 40.05n 0 41n 0 41.025n 0.6 41.05n 1.2 42n 1.2 42.025n 0.6 42.05n 0 43n 0
+ 43.025n 0.6 43.05n 1.2 48n 1.2 48.025n 0.6 48.05n 0 49n 0 49.025n 0.6 49.05n 1.2 50n 1.2
+ 50.025n 0.6 50.05n 0 51n 0 51.025n 0.6 51.05n 1.2 56n 1.2 56.025n 0.6 56.05n 0 57n 0
+ 57.025n 0.6 57.05n 1.2 58n 1.2 58.025n 0.6 58.05n 0 59n 0 59.025n 0.6 59.05n 1.2 64n 1.2
+ 64.025n 0.6 64.05n 0 65n 0 65.025n 0.6 65.05n 1.2 66n 1.2 66.025n 0.6 66.05n 0 70n 0
+ 70.025n 0.6 70.05n 1.2 71n 1.2 71.025n 0.6 71.05n 0 72n 0 72.025n 0.6 72.05n 1.2 73n 1.2
+ 73.025n 0.6 73.05n 0 78n 0 78.025n 0.6 78.05n 1.2 79n 1.2 79.025n 0.6 79.05n 0 80n 0
+ 80.025n 0.6 80.05n 1.2 81n 1.2 81.025n 0.6 81.05n 0 86n 0 86.025n 0.6 86.05n 1.2 87n 1.2
+ 87.025n 0.6 87.05n 0 88n 0 88.025n 0.6 88.05n 1.2 89n 1.2 89.025n 0.6 89.05n 0 94n 0
+ 94.025n 0.6 94.05n 1.2 95n 1.2 95.025n 0.6 95.05n 0 96n 0 96.025n 0.6 96.05n 1.2 97n 1.2
+ 97.025n 0.6 97.05n 0 102n 0 102.025n 0.6 102.05n 1.2 103n 1.2 103.025n 0.6 103.05n 0 104n 0
+ 104.025n 0.6 104.05n 1.2 105n 1.2 105.025n 0.6 105.05n 0 110n 0 110.025n 0.6 110.05n 1.2
+ 111n 1.2 111.025n 0.6 111.05n 0 112n 0 112.025n 0.6 112.05n 1.2 113n 1.2 113.025n 0.6
+ 113.05n 0 117n 0 117.025n 0.6 117.05n 1.2 120n 1.2 120.025n 0.6 120.05n 0 121n 0 121.025n 0.6
+ 121.05n 1.2 122n 1.2 122.025n 0.6 122.05n 0 123n 0 123.025n 0.6 123.05n 1.2 128n 1.2
+ 128.025n 0.6 128.05n 0 129n 0 129.025n 0.6 129.05n 1.2 130n 1.2 130.025n 0.6 130.05n 0 131n 0
+ 131.025n 0.6 131.05n 1.2 136n 1.2 136.025n 0.6 136.05n 0 137n 0 137.025n 0.6 137.05n 1.2
+ 138n 1.2 138.025n 0.6 138.05n 0 139n 0 139.025n 0.6 139.05n 1.2 140n 1.2 140.025n 0.6
+ 140.05n 0 141n 0 141.025n 0.6 141.05n 1.2 142n 1.2 142.025n 0.6 142.05n 0 143n 0 143.025n 0.6
+ 143.05n 1.2 148n 1.2 148.025n 0.6 148.05n 0 149n 0 149.025n 0.6 149.05n 1.2 150n 1.2
+ 150.025n 0.6 150.05n 0 151n 0 151.025n 0.6 151.05n 1.2 156n 1.2 156.025n 0.6 156.05n 0 157n 0
+ 157.025n 0.6 157.05n 1.2 158n 1.2 158.025n 0.6 158.05n 0 162n 0 162.025n 0.6 162.05n 1.2
+ 163n 1.2 163.025n 0.6 163.05n 0 164n 0 164.025n 0.6 164.05n 1.2 165n 1.2 165.025n 0.6
+ 165.05n 0 170n 0 170.025n 0.6 170.05n 1.2 171n 1.2 171.025n 0.6 171.05n 0 172n 0 172.025n 0.6
+ 172.05n 1.2 173n 1.2 173.025n 0.6 173.05n 0 178n 0 178.025n 0.6 178.05n 1.2 179n 1.2
+ 179.025n 0.6 179.05n 0 180n 0 180.025n 0.6 180.05n 1.2 181n 1.2 181.025n 0.6 181.05n 0 186n 0
+ 186.025n 0.6 186.05n 1.2 187n 1.2 187.025n 0.6 187.05n 0 188n 0 188.025n 0.6 188.05n 1.2
+ 189n 1.2 189.025n 0.6 189.05n 0 193n 0 193.025n 0.6 193.05n 1.2 196n 1.2 196.025n 0.6
+ 196.05n 0 197n 0 197.025n 0.6 197.05n 1.2 198n 1.2 198.025n 0.6 198.05n 0 199n 0 199.025n 0.6
+ 199.05n 1.2 204n 1.2 204.025n 0.6 204.05n 0 205n 0 205.025n 0.6 205.05n 1.2 206n 1.2
+ 206.025n 0.6 206.05n 0 207n 0 207.025n 0.6 207.05n 1.2 208n 1.2 208.025n 0.6 208.05n 0 209n 0
+ 209.025n 0.6 209.05n 1.2 210n 1.2 210.025n 0.6 210.05n 0 211n 0 211.025n 0.6 211.05n 1.2
+ 216n 1.2 216.025n 0.6 216.05n 0 217n 0 217.025n 0.6 217.05n 1.2 218n 1.2 218.025n 0.6
+ 218.05n 0 222n 0 222.025n 0.6 222.05n 1.2 223n 1.2 223.025n 0.6 223.05n 0 224n 0 224.025n 0.6
+ 224.05n 1.2 225n 1.2 225.025n 0.6 225.05n 0 230n 0 230.025n 0.6 230.05n 1.2 231n 1.2
+ 231.025n 0.6 231.05n 0 232n 0 232.025n 0.6 232.05n 1.2 233n 1.2 233.025n 0.6 233.05n 0 237n 0
+ 237.025n 0.6 237.05n 1.2 240n 1.2 240.025n 0.6 240.05n 0 241n 0 241.025n 0.6 241.05n 1.2
+ 242n 1.2 242.025n 0.6 242.05n 0 243n 0 243.025n 0.6 243.05n 1.2 244n 1.2 244.025n 0.6
+ 244.05n 0 245n 0 245.025n 0.6 245.05n 1.2 246n 1.2 246.025n 0.6 246.05n 0) td={skew}
Rcode1 code1_source code1 100
Vcode0 code0_source 0 pwl(0 0 9n 0 9.025n 0.6 9.05n 1.2 10n 1.2 10.025n 0.6 10.05n 0 11n 0
+ 11.025n 0.6 11.05n 1.2 14n 1.2 14.025n 0.6 14.05n 0 15n 0 15.025n 0.6 15.05n 1.2 18n 1.2
+ 18.025n 0.6 18.05n 0 19n 0 19.025n 0.6 19.05n 1.2 22n 1.2 22.025n 0.6 22.05n 0 23n 0
+ 23.025n 0.6 23.05n 1.2 26n 1.2 26.025n 0.6 26.05n 0 27n 0 27.025n 0.6 27.05n 1.2 30n 1.2
+ 30.025n 0.6 30.05n 0 31n 0 31.025n 0.6 31.05n 1.2 34n 1.2 34.025n 0.6 34.05n 0 35n 0
+ 35.025n 0.6 35.05n 1.2 38n 1.2 38.025n 0.6 38.05n 0 40n 0 40.025n 0.6 40.05n 1.2 41n 1.2
+ 41.025n 0.6 41.05n 0 44n 0 44.025n 0.6 44.05n 1.2 45n 1.2 45.025n 0.6 45.05n 0 48n 0
+ 48.025n 0.6 48.05n 1.2 49n 1.2 49.025n 0.6 49.05n 0 52n 0 52.025n 0.6 52.05n 1.2 53n 1.2
+ 53.025n 0.6 53.05n 0 56n 0 56.025n 0.6 56.05n 1.2 57n 1.2 57.025n 0.6 57.05n 0 60n 0
+ 60.025n 0.6 60.05n 1.2 61n 1.2 61.025n 0.6 61.05n 0 64n 0 64.025n 0.6 64.05n 1.2 65n 1.2
+ 65.025n 0.6 65.05n 0 67n 0 67.025n 0.6 67.05n 1.2 68n 1.2 68.025n 0.6 68.05n 0 69n 0
+ 69.025n 0.6 69.05n 1.2 72n 1.2 72.025n 0.6 72.05n 0 73n 0 73.025n 0.6 73.05n 1.2 76n 1.2
+ 76.025n 0.6 76.05n 0 77n 0 77.025n 0.6 77.05n 1.2 80n 1.2 80.025n 0.6 80.05n 0 81n 0
+ 81.025n 0.6 81.05n 1.2 84n 1.2 84.025n 0.6 84.05n 0 85n 0 85.025n 0.6 85.05n 1.2 88n 1.2
+ 88.025n 0.6 88.05n 0 89n 0 89.025n 0.6 89.05n 1.2 92n 1.2 92.025n 0.6 92.05n 0 94n 0
+ 94.025n 0.6 94.05n 1.2 95n 1.2 95.025n 0.6 95.05n 0 98n 0 98.025n 0.6 98.05n 1.2 99n 1.2
+ 99.025n 0.6 99.05n 0 102n 0 102.025n 0.6 102.05n 1.2 103n 1.2 103.025n 0.6 103.05n 0 106n 0
+ 106.025n 0.6 106.05n 1.2 107n 1.2 107.025n 0.6 107.05n 0 110n 0 110.025n 0.6 110.05n 1.2
+ 111n 1.2 111.025n 0.6 111.05n 0 114n 0 114.025n 0.6 114.05n 1.2 115n 1.2 115.025n 0.6
+ 115.05n 0 117n 0 117.025n 0.6 117.05n 1.2 118n 1.2 118.025n 0.6 118.05n 0 119n 0 119.025n 0.6
+ 119.05n 1.2 122n 1.2 122.025n 0.6 122.05n 0 123n 0 123.025n 0.6 123.05n 1.2 126n 1.2
+ 126.025n 0.6 126.05n 0 127n 0 127.025n 0.6 127.05n 1.2 130n 1.2 130.025n 0.6 130.05n 0 131n 0
+ 131.025n 0.6 131.05n 1.2 134n 1.2 134.025n 0.6 134.05n 0 135n 0 135.025n 0.6 135.05n 1.2
+ 138n 1.2 138.025n 0.6 138.05n 0 140n 0 140.025n 0.6 140.05n 1.2 141n 1.2 141.025n 0.6
+ 141.05n 0 144n 0 144.025n 0.6 144.05n 1.2 145n 1.2 145.025n 0.6 145.05n 0 148n 0 148.025n 0.6
+ 148.05n 1.2 149n 1.2 149.025n 0.6 149.05n 0 152n 0 152.025n 0.6 152.05n 1.2 153n 1.2
+ 153.025n 0.6 153.05n 0 156n 0 156.025n 0.6 156.05n 1.2 157n 1.2 157.025n 0.6 157.05n 0 159n 0
+ 159.025n 0.6 159.05n 1.2 160n 1.2 160.025n 0.6 160.05n 0 161n 0 161.025n 0.6 161.05n 1.2
+ 164n 1.2 164.025n 0.6 164.05n 0 165n 0 165.025n 0.6 165.05n 1.2 168n 1.2 168.025n 0.6
+ 168.05n 0 169n 0 169.025n 0.6 169.05n 1.2 172n 1.2 172.025n 0.6 172.05n 0 173n 0 173.025n 0.6
+ 173.05n 1.2 176n 1.2 176.025n 0.6 176.05n 0 178n 0 178.025n 0.6 178.05n 1.2 179n 1.2
+ 179.025n 0.6 179.05n 0 182n 0 182.025n 0.6 182.05n 1.2 183n 1.2 183.025n 0.6 183.05n 0 186n 0
+ 186.025n 0.6 186.05n 1.2 187n 1.2 187.025n 0.6 187.05n 0 190n 0 190.025n 0.6 190.05n 1.2
+ 191n 1.2 191.025n 0.6 191.05n 0 193n 0 193.025n 0.6 193.05n 1.2 194n 1.2 194.025n 0.6
+ 194.05n 0 195n 0 195.025n 0.6 195.05n 1.2 198n 1.2 198.025n 0.6 198.05n 0 199n 0 199.025n 0.6
+ 199.05n 1.2 202n 1.2 202.025n 0.6 202.05n 0 203n 0 203.025n 0.6 203.05n 1.2 206n 1.2
+ 206.025n 0.6 206.05n 0 208n 0 208.025n 0.6 208.05n 1.2 209n 1.2 209.025n 0.6 209.05n 0 212n 0
+ 212.025n 0.6 212.05n 1.2 213n 1.2 213.025n 0.6 213.05n 0 216n 0 216.025n 0.6 216.05n 1.2
+ 217n 1.2 217.025n 0.6 217.05n 0 219n 0 219.025n 0.6 219.05n 1.2 220n 1.2 220.025n 0.6
+ 220.05n 0 221n 0 221.025n 0.6 221.05n 1.2 224n 1.2 224.025n 0.6 224.05n 0 225n 0 225.025n 0.6
+ 225.05n 1.2 228n 1.2 228.025n 0.6 228.05n 0 230n 0 230.025n 0.6 230.05n 1.2 231n 1.2
+ 231.025n 0.6 231.05n 0 234n 0 234.025n 0.6 234.05n 1.2 235n 1.2 235.025n 0.6 235.05n 0 237n 0
+ 237.025n 0.6 237.05n 1.2 238n 1.2 238.025n 0.6 238.05n 0 239n 0 239.025n 0.6 239.05n 1.2
+ 242n 1.2 242.025n 0.6 242.05n 0 244n 0 244.025n 0.6 244.05n 1.2 245n 1.2 245.025n 0.6
+ 245.05n 0 247n 0 247.025n 0.6 247.05n 1.2 248n 1.2 248.025n 0.6 248.05n 0)
Rcode0 code0_source code0 100

* STATIC INPUTS
Vtest test_mode 0 0
Vtclk tclk 0 0
Vrst rst_n_source 0 pwl(0 0 5n 0 5.05n {vlogic})
Rrst rst_n_source rst_n 100

* CONTROL LOGIC
abridge_in [rst_n test_mode tclk code3 code2 code1 code0]
+ [d_rst_n d_test_mode d_tclk d_code3 d_code2 d_code1 d_code0] pipit_to_logic
actrl [d_rst_n d_test_mode d_tclk d_code3 d_code2 d_code1 d_code0]
+ [d_pd_en d_i_s d_i_m4 d_i_m3 d_i_m2 d_i_m1 d_i_m0 d_q_s d_q_m4 d_q_m3 d_q_m2 d_q_m1 d_q_m0] pipit_ctrl
abridge_out [d_pd_en d_i_s d_i_m4 d_i_m3 d_i_m2 d_i_m1 d_i_m0 d_q_s d_q_m4 d_q_m3 d_q_m2 d_q_m1 d_q_m0]
+ [pd_en i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0] pipit_from_logic

.model pipit_to_logic adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p)
.model pipit_from_logic dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p)
.model pipit_ctrl d_cosim(simulation="build/rtl/pipit_ctrl_cosim.so" delay=1p)

.control
set num_threads=1
tran 2p 249n
let code = 8 * (v(code3) gt 0.6) + 4 * (v(code2) gt 0.6) + 2 * (v(code1) gt 0.6) + (v(code0) gt 0.6)
let word = 4096 * (v(pd_en) gt 0.6) + 2048 * (v(i_s) gt 0.6) + 1024 * (v(i_m4) gt 0.6)
let word = word + 512 * (v(i_m3) gt 0.6) + 256 * (v(i_m2) gt 0.6) + 128 * (v(i_m1) gt 0.6)
let word = word + 64 * (v(i_m0) gt 0.6) + 32 * (v(q_s) gt 0.6) + 16 * (v(q_m4) gt 0.6)
let word = word + 8 * (v(q_m3) gt 0.6) + 4 * (v(q_m2) gt 0.6) + 2 * (v(q_m1) gt 0.6) + (v(q_m0) gt 0.6)
wrdata cosim_steps.txt code word
.endc
.end
