Each comparator of the bank decides its own input

* Odd inputs take 0.5 uA in and even inputs give 0.5 uA out, and the signs swap at 60 ns.
* The latch is released at every multiple of 20 ns, as in cmpdelay, and each node carries 30 fF.
Vdd vdd 0 {vdd}
Ven en_latch 0 pulse(0 {vdd} 15n 100p 100p 4.9n 20n)
I1 0 n1 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I2 0 n2 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I3 0 n3 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I4 0 n4 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I5 0 n5 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I6 0 n6 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I7 0 n7 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I8 0 n8 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I9 0 n9 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I10 0 n10 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I11 0 n11 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I12 0 n12 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I13 0 n13 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
I14 0 n14 pwl(0 -0.5u 60n -0.5u 60.1n 0.5u)
I15 0 n15 pwl(0 0.5u 60n 0.5u 60.1n -0.5u)
C1 n1 0 30f
C2 n2 0 30f
C3 n3 0 30f
C4 n4 0 30f
C5 n5 0 30f
C6 n6 0 30f
C7 n7 0 30f
C8 n8 0 30f
C9 n9 0 30f
C10 n10 0 30f
C11 n11 0 30f
C12 n12 0 30f
C13 n13 0 30f
C14 n14 0 30f
C15 n15 0 30f
Xbank n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ en_latch
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdd 0 cmpbank15

.control
set num_threads=1
* Only settled logic levels are read, so the step may grow to 0.5 ns between edges.
tran 50p 100n 0 0.5n
let half = v(vdd)[0]/2
let wrong = 0
let unread = 0

* WRONG OUTPUTS
* out is low while current flows into its input. A sample that cannot be read keeps -10 V, and
* then the count is not printed.
foreach k 1 3 5 7 9 11 13 15
  let early = -10
  let late = -10
  meas tran early find v(t$k) at=55n
  meas tran late find v(t$k) at=95n
  if early < -5 | late < -5
    let unread = unread + 1
  end
  if early > half
    let wrong = wrong + 1
  end
  if late < half
    let wrong = wrong + 1
  end
end
foreach k 2 4 6 8 10 12 14
  let early = -10
  let late = -10
  meas tran early find v(t$k) at=55n
  meas tran late find v(t$k) at=95n
  if early < -5 | late < -5
    let unread = unread + 1
  end
  if early < half
    let wrong = wrong + 1
  end
  if late > half
    let wrong = wrong + 1
  end
end
if unread = 0
  echo wrong_outputs = $&wrong
end
.endc
.end
