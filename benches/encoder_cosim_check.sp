encoder co-simulation check

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* RESET
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {vddd} 41n {vddd} 41.1n 0)

* REGISTER CLOCK
Vclk clk_src 0 pulse(0 {vdd} 1.9n 100p 100p 1.9n 4n)
Xclk1 clk_src 0 0 vdda vdda clk_mid sky130_fd_sc_hd__inv_2
Xclk2 clk_mid 0 0 vdda vdda reg_clk sky130_fd_sc_hd__inv_2
Cclk reg_clk 0 10f  $ estimated wiring

* THERMOMETER WORDS
* One word per reg_clk edge from 6 ns on (3, 15, 0, 8, 9, 4, 10, 6). Word 4 has a hole at t5 and
* word 5 a stray one at t9, which the majority vote must remove.
Vt1 t1 0 pwl(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd})
Vt2 t2 0 pwl(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd})
Vt3 t3 0 pwl(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd})
Vt4 t4 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd})
Vt5 t5 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n 0 28n 0 28.05n {vdd})
Vt6 t6 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd})
Vt7 t7 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Vt8 t8 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Vt9 t9 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 20n 0 20.05n {vdd} 32n {vdd} 32.05n 0)
Vt10 t10 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Vt11 t11 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0)
Vt12 t12 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0)
Vt13 t13 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0)
Vt14 t14 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0)
Vt15 t15 0 pwl(0 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0)

* ENCODER AND PIN LOADS
Xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 reg_clk rst_n d0 d1 d2 d3 vddd 0 encoder_io
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f

.control
set num_threads=1
save d0 d1 d2 d3 vddd

* d_cosim opens its library when the analysis starts, relative to the working folder, so the
* transient runs from the project root ($ROOT under signoff) and the run folder is restored after.
setcs project = "$ROOT"
cd $project
tran 10p 42n
cd $inputdir

* CODES
* Word N is sampled at 6 ns + 4 ns x N and shows on dout from the next edge, so it is read 2 ns
* after that. Entry 8 is read after rst_n falls again at 41 ns, ahead of the next reg_clk edge.
linearize d0 d1 d2 d3 vddd
let expected = vector(9)
let expected[0] = 3
let expected[1] = 15
let expected[2] = 0
let expected[3] = 8
let expected[4] = 9
let expected[5] = 4
let expected[6] = 10
let expected[7] = 6
let expected[8] = 0
let t_read = vector(9)
let t_read = 12e-9 + 4e-9 * t_read
let t_read[8] = 41.6e-9
let code_errors = 0
let n = 0
while n lt 9
  let index = floor((t_read[n] - time[0]) / (time[1] - time[0]) + 0.5)
  let half = v(vddd)[index] / 2
  let code = (v(d0)[index] gt half) + 2*(v(d1)[index] gt half) + 4*(v(d2)[index] gt half) + 8*(v(d3)[index] gt half)
  echo "code_$&n = $&code"
  if code ne expected[n]
    let code_errors = code_errors + 1
  end
  let n = n + 1
end
echo "code_errors = $&code_errors"
.endc
.end
