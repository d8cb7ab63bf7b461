* dac_units: sink unit current spread against size
* ============================================================================
* dac_units.sp           DAC sink unit sizes under the kit's mismatch
* ============================================================================

vdd vdd 0 {vdd}
vx  x   0 1.2

* ----------------------------------------------------------------------------
* Unit of two fingers
* ----------------------------------------------------------------------------

.subckt dac_unit d g s wu=1 lu=1
xa d g s s sky130_fd_pr__nfet_01v8 W={wu} L={lu} nf=1
xb d g s s sky130_fd_pr__nfet_01v8 W={wu} L={lu} nf=1
.ends dac_unit

* ----------------------------------------------------------------------------
* Size 1, 0.42/2 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i1 vdd n1 3.25u
xd1_1 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_2 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_3 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_4 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_5 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_6 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_7 n1 n1 0 dac_unit wu=0.42 lu=2
xd1_8 n1 n1 0 dac_unit wu=0.42 lu=2
xu1_1 d1_1 n1 0 dac_unit wu=0.42 lu=2
v1_1 x d1_1 0
xu1_2 d1_2 n1 0 dac_unit wu=0.42 lu=2
v1_2 x d1_2 0
xu1_3 d1_3 n1 0 dac_unit wu=0.42 lu=2
v1_3 x d1_3 0
xu1_4 d1_4 n1 0 dac_unit wu=0.42 lu=2
v1_4 x d1_4 0
xu1_5 d1_5 n1 0 dac_unit wu=0.42 lu=2
v1_5 x d1_5 0
xu1_6 d1_6 n1 0 dac_unit wu=0.42 lu=2
v1_6 x d1_6 0
xu1_7 d1_7 n1 0 dac_unit wu=0.42 lu=2
v1_7 x d1_7 0
xu1_8 d1_8 n1 0 dac_unit wu=0.42 lu=2
v1_8 x d1_8 0

* ----------------------------------------------------------------------------
* Size 2, 0.42/4 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i2 vdd n2 3.25u
xd2_1 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_2 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_3 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_4 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_5 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_6 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_7 n2 n2 0 dac_unit wu=0.42 lu=4
xd2_8 n2 n2 0 dac_unit wu=0.42 lu=4
xu2_1 d2_1 n2 0 dac_unit wu=0.42 lu=4
v2_1 x d2_1 0
xu2_2 d2_2 n2 0 dac_unit wu=0.42 lu=4
v2_2 x d2_2 0
xu2_3 d2_3 n2 0 dac_unit wu=0.42 lu=4
v2_3 x d2_3 0
xu2_4 d2_4 n2 0 dac_unit wu=0.42 lu=4
v2_4 x d2_4 0
xu2_5 d2_5 n2 0 dac_unit wu=0.42 lu=4
v2_5 x d2_5 0
xu2_6 d2_6 n2 0 dac_unit wu=0.42 lu=4
v2_6 x d2_6 0
xu2_7 d2_7 n2 0 dac_unit wu=0.42 lu=4
v2_7 x d2_7 0
xu2_8 d2_8 n2 0 dac_unit wu=0.42 lu=4
v2_8 x d2_8 0

* ----------------------------------------------------------------------------
* Size 3, 0.42/8 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i3 vdd n3 3.25u
xd3_1 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_2 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_3 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_4 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_5 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_6 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_7 n3 n3 0 dac_unit wu=0.42 lu=8
xd3_8 n3 n3 0 dac_unit wu=0.42 lu=8
xu3_1 d3_1 n3 0 dac_unit wu=0.42 lu=8
v3_1 x d3_1 0
xu3_2 d3_2 n3 0 dac_unit wu=0.42 lu=8
v3_2 x d3_2 0
xu3_3 d3_3 n3 0 dac_unit wu=0.42 lu=8
v3_3 x d3_3 0
xu3_4 d3_4 n3 0 dac_unit wu=0.42 lu=8
v3_4 x d3_4 0
xu3_5 d3_5 n3 0 dac_unit wu=0.42 lu=8
v3_5 x d3_5 0
xu3_6 d3_6 n3 0 dac_unit wu=0.42 lu=8
v3_6 x d3_6 0
xu3_7 d3_7 n3 0 dac_unit wu=0.42 lu=8
v3_7 x d3_7 0
xu3_8 d3_8 n3 0 dac_unit wu=0.42 lu=8
v3_8 x d3_8 0

* ----------------------------------------------------------------------------
* Size 4, 0.84/2 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i4 vdd n4 3.25u
xd4_1 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_2 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_3 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_4 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_5 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_6 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_7 n4 n4 0 dac_unit wu=0.84 lu=2
xd4_8 n4 n4 0 dac_unit wu=0.84 lu=2
xu4_1 d4_1 n4 0 dac_unit wu=0.84 lu=2
v4_1 x d4_1 0
xu4_2 d4_2 n4 0 dac_unit wu=0.84 lu=2
v4_2 x d4_2 0
xu4_3 d4_3 n4 0 dac_unit wu=0.84 lu=2
v4_3 x d4_3 0
xu4_4 d4_4 n4 0 dac_unit wu=0.84 lu=2
v4_4 x d4_4 0
xu4_5 d4_5 n4 0 dac_unit wu=0.84 lu=2
v4_5 x d4_5 0
xu4_6 d4_6 n4 0 dac_unit wu=0.84 lu=2
v4_6 x d4_6 0
xu4_7 d4_7 n4 0 dac_unit wu=0.84 lu=2
v4_7 x d4_7 0
xu4_8 d4_8 n4 0 dac_unit wu=0.84 lu=2
v4_8 x d4_8 0

* ----------------------------------------------------------------------------
* Size 5, 0.84/4 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i5 vdd n5 3.25u
xd5_1 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_2 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_3 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_4 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_5 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_6 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_7 n5 n5 0 dac_unit wu=0.84 lu=4
xd5_8 n5 n5 0 dac_unit wu=0.84 lu=4
xu5_1 d5_1 n5 0 dac_unit wu=0.84 lu=4
v5_1 x d5_1 0
xu5_2 d5_2 n5 0 dac_unit wu=0.84 lu=4
v5_2 x d5_2 0
xu5_3 d5_3 n5 0 dac_unit wu=0.84 lu=4
v5_3 x d5_3 0
xu5_4 d5_4 n5 0 dac_unit wu=0.84 lu=4
v5_4 x d5_4 0
xu5_5 d5_5 n5 0 dac_unit wu=0.84 lu=4
v5_5 x d5_5 0
xu5_6 d5_6 n5 0 dac_unit wu=0.84 lu=4
v5_6 x d5_6 0
xu5_7 d5_7 n5 0 dac_unit wu=0.84 lu=4
v5_7 x d5_7 0
xu5_8 d5_8 n5 0 dac_unit wu=0.84 lu=4
v5_8 x d5_8 0

* ----------------------------------------------------------------------------
* Size 6, 0.84/8 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i6 vdd n6 3.25u
xd6_1 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_2 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_3 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_4 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_5 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_6 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_7 n6 n6 0 dac_unit wu=0.84 lu=8
xd6_8 n6 n6 0 dac_unit wu=0.84 lu=8
xu6_1 d6_1 n6 0 dac_unit wu=0.84 lu=8
v6_1 x d6_1 0
xu6_2 d6_2 n6 0 dac_unit wu=0.84 lu=8
v6_2 x d6_2 0
xu6_3 d6_3 n6 0 dac_unit wu=0.84 lu=8
v6_3 x d6_3 0
xu6_4 d6_4 n6 0 dac_unit wu=0.84 lu=8
v6_4 x d6_4 0
xu6_5 d6_5 n6 0 dac_unit wu=0.84 lu=8
v6_5 x d6_5 0
xu6_6 d6_6 n6 0 dac_unit wu=0.84 lu=8
v6_6 x d6_6 0
xu6_7 d6_7 n6 0 dac_unit wu=0.84 lu=8
v6_7 x d6_7 0
xu6_8 d6_8 n6 0 dac_unit wu=0.84 lu=8
v6_8 x d6_8 0

* ----------------------------------------------------------------------------
* Size 7, 1.5/4 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i7 vdd n7 3.25u
xd7_1 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_2 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_3 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_4 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_5 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_6 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_7 n7 n7 0 dac_unit wu=1.5 lu=4
xd7_8 n7 n7 0 dac_unit wu=1.5 lu=4
xu7_1 d7_1 n7 0 dac_unit wu=1.5 lu=4
v7_1 x d7_1 0
xu7_2 d7_2 n7 0 dac_unit wu=1.5 lu=4
v7_2 x d7_2 0
xu7_3 d7_3 n7 0 dac_unit wu=1.5 lu=4
v7_3 x d7_3 0
xu7_4 d7_4 n7 0 dac_unit wu=1.5 lu=4
v7_4 x d7_4 0
xu7_5 d7_5 n7 0 dac_unit wu=1.5 lu=4
v7_5 x d7_5 0
xu7_6 d7_6 n7 0 dac_unit wu=1.5 lu=4
v7_6 x d7_6 0
xu7_7 d7_7 n7 0 dac_unit wu=1.5 lu=4
v7_7 x d7_7 0
xu7_8 d7_8 n7 0 dac_unit wu=1.5 lu=4
v7_8 x d7_8 0

* ----------------------------------------------------------------------------
* Size 8, 1.5/8 um: diode of 8 units at 3.25 uA, 8 units on X
* ----------------------------------------------------------------------------

i8 vdd n8 3.25u
xd8_1 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_2 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_3 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_4 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_5 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_6 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_7 n8 n8 0 dac_unit wu=1.5 lu=8
xd8_8 n8 n8 0 dac_unit wu=1.5 lu=8
xu8_1 d8_1 n8 0 dac_unit wu=1.5 lu=8
v8_1 x d8_1 0
xu8_2 d8_2 n8 0 dac_unit wu=1.5 lu=8
v8_2 x d8_2 0
xu8_3 d8_3 n8 0 dac_unit wu=1.5 lu=8
v8_3 x d8_3 0
xu8_4 d8_4 n8 0 dac_unit wu=1.5 lu=8
v8_4 x d8_4 0
xu8_5 d8_5 n8 0 dac_unit wu=1.5 lu=8
v8_5 x d8_5 0
xu8_6 d8_6 n8 0 dac_unit wu=1.5 lu=8
v8_6 x d8_6 0
xu8_7 d8_7 n8 0 dac_unit wu=1.5 lu=8
v8_7 x d8_7 0
xu8_8 d8_8 n8 0 dac_unit wu=1.5 lu=8
v8_8 x d8_8 0

.control
op
let size1_unit1 = 1e6 * i(v1_1)
echo "size1_unit1 = $&size1_unit1"
let size1_unit2 = 1e6 * i(v1_2)
echo "size1_unit2 = $&size1_unit2"
let size1_unit3 = 1e6 * i(v1_3)
echo "size1_unit3 = $&size1_unit3"
let size1_unit4 = 1e6 * i(v1_4)
echo "size1_unit4 = $&size1_unit4"
let size1_unit5 = 1e6 * i(v1_5)
echo "size1_unit5 = $&size1_unit5"
let size1_unit6 = 1e6 * i(v1_6)
echo "size1_unit6 = $&size1_unit6"
let size1_unit7 = 1e6 * i(v1_7)
echo "size1_unit7 = $&size1_unit7"
let size1_unit8 = 1e6 * i(v1_8)
echo "size1_unit8 = $&size1_unit8"
let size1_vgs = v(n1)
echo "size1_vgs = $&size1_vgs"
let size2_unit1 = 1e6 * i(v2_1)
echo "size2_unit1 = $&size2_unit1"
let size2_unit2 = 1e6 * i(v2_2)
echo "size2_unit2 = $&size2_unit2"
let size2_unit3 = 1e6 * i(v2_3)
echo "size2_unit3 = $&size2_unit3"
let size2_unit4 = 1e6 * i(v2_4)
echo "size2_unit4 = $&size2_unit4"
let size2_unit5 = 1e6 * i(v2_5)
echo "size2_unit5 = $&size2_unit5"
let size2_unit6 = 1e6 * i(v2_6)
echo "size2_unit6 = $&size2_unit6"
let size2_unit7 = 1e6 * i(v2_7)
echo "size2_unit7 = $&size2_unit7"
let size2_unit8 = 1e6 * i(v2_8)
echo "size2_unit8 = $&size2_unit8"
let size2_vgs = v(n2)
echo "size2_vgs = $&size2_vgs"
let size3_unit1 = 1e6 * i(v3_1)
echo "size3_unit1 = $&size3_unit1"
let size3_unit2 = 1e6 * i(v3_2)
echo "size3_unit2 = $&size3_unit2"
let size3_unit3 = 1e6 * i(v3_3)
echo "size3_unit3 = $&size3_unit3"
let size3_unit4 = 1e6 * i(v3_4)
echo "size3_unit4 = $&size3_unit4"
let size3_unit5 = 1e6 * i(v3_5)
echo "size3_unit5 = $&size3_unit5"
let size3_unit6 = 1e6 * i(v3_6)
echo "size3_unit6 = $&size3_unit6"
let size3_unit7 = 1e6 * i(v3_7)
echo "size3_unit7 = $&size3_unit7"
let size3_unit8 = 1e6 * i(v3_8)
echo "size3_unit8 = $&size3_unit8"
let size3_vgs = v(n3)
echo "size3_vgs = $&size3_vgs"
let size4_unit1 = 1e6 * i(v4_1)
echo "size4_unit1 = $&size4_unit1"
let size4_unit2 = 1e6 * i(v4_2)
echo "size4_unit2 = $&size4_unit2"
let size4_unit3 = 1e6 * i(v4_3)
echo "size4_unit3 = $&size4_unit3"
let size4_unit4 = 1e6 * i(v4_4)
echo "size4_unit4 = $&size4_unit4"
let size4_unit5 = 1e6 * i(v4_5)
echo "size4_unit5 = $&size4_unit5"
let size4_unit6 = 1e6 * i(v4_6)
echo "size4_unit6 = $&size4_unit6"
let size4_unit7 = 1e6 * i(v4_7)
echo "size4_unit7 = $&size4_unit7"
let size4_unit8 = 1e6 * i(v4_8)
echo "size4_unit8 = $&size4_unit8"
let size4_vgs = v(n4)
echo "size4_vgs = $&size4_vgs"
let size5_unit1 = 1e6 * i(v5_1)
echo "size5_unit1 = $&size5_unit1"
let size5_unit2 = 1e6 * i(v5_2)
echo "size5_unit2 = $&size5_unit2"
let size5_unit3 = 1e6 * i(v5_3)
echo "size5_unit3 = $&size5_unit3"
let size5_unit4 = 1e6 * i(v5_4)
echo "size5_unit4 = $&size5_unit4"
let size5_unit5 = 1e6 * i(v5_5)
echo "size5_unit5 = $&size5_unit5"
let size5_unit6 = 1e6 * i(v5_6)
echo "size5_unit6 = $&size5_unit6"
let size5_unit7 = 1e6 * i(v5_7)
echo "size5_unit7 = $&size5_unit7"
let size5_unit8 = 1e6 * i(v5_8)
echo "size5_unit8 = $&size5_unit8"
let size5_vgs = v(n5)
echo "size5_vgs = $&size5_vgs"
let size6_unit1 = 1e6 * i(v6_1)
echo "size6_unit1 = $&size6_unit1"
let size6_unit2 = 1e6 * i(v6_2)
echo "size6_unit2 = $&size6_unit2"
let size6_unit3 = 1e6 * i(v6_3)
echo "size6_unit3 = $&size6_unit3"
let size6_unit4 = 1e6 * i(v6_4)
echo "size6_unit4 = $&size6_unit4"
let size6_unit5 = 1e6 * i(v6_5)
echo "size6_unit5 = $&size6_unit5"
let size6_unit6 = 1e6 * i(v6_6)
echo "size6_unit6 = $&size6_unit6"
let size6_unit7 = 1e6 * i(v6_7)
echo "size6_unit7 = $&size6_unit7"
let size6_unit8 = 1e6 * i(v6_8)
echo "size6_unit8 = $&size6_unit8"
let size6_vgs = v(n6)
echo "size6_vgs = $&size6_vgs"
let size7_unit1 = 1e6 * i(v7_1)
echo "size7_unit1 = $&size7_unit1"
let size7_unit2 = 1e6 * i(v7_2)
echo "size7_unit2 = $&size7_unit2"
let size7_unit3 = 1e6 * i(v7_3)
echo "size7_unit3 = $&size7_unit3"
let size7_unit4 = 1e6 * i(v7_4)
echo "size7_unit4 = $&size7_unit4"
let size7_unit5 = 1e6 * i(v7_5)
echo "size7_unit5 = $&size7_unit5"
let size7_unit6 = 1e6 * i(v7_6)
echo "size7_unit6 = $&size7_unit6"
let size7_unit7 = 1e6 * i(v7_7)
echo "size7_unit7 = $&size7_unit7"
let size7_unit8 = 1e6 * i(v7_8)
echo "size7_unit8 = $&size7_unit8"
let size7_vgs = v(n7)
echo "size7_vgs = $&size7_vgs"
let size8_unit1 = 1e6 * i(v8_1)
echo "size8_unit1 = $&size8_unit1"
let size8_unit2 = 1e6 * i(v8_2)
echo "size8_unit2 = $&size8_unit2"
let size8_unit3 = 1e6 * i(v8_3)
echo "size8_unit3 = $&size8_unit3"
let size8_unit4 = 1e6 * i(v8_4)
echo "size8_unit4 = $&size8_unit4"
let size8_unit5 = 1e6 * i(v8_5)
echo "size8_unit5 = $&size8_unit5"
let size8_unit6 = 1e6 * i(v8_6)
echo "size8_unit6 = $&size8_unit6"
let size8_unit7 = 1e6 * i(v8_7)
echo "size8_unit7 = $&size8_unit7"
let size8_unit8 = 1e6 * i(v8_8)
echo "size8_unit8 = $&size8_unit8"
let size8_vgs = v(n8)
echo "size8_vgs = $&size8_vgs"
.endc
.end
