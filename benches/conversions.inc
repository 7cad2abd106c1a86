* records conversion n0 to n0 + count - 1 to conversions.txt as: index input code stream
* the code of conversion n is read in the cycle 0 that ends it, and its 12-bit decision
* stream in cycles 1 to 12 of the conversion after it
let input_v = v(inp_source) - v(inn_source)
echo "# index input_v code stream" > conversions.txt
let n = 0
while n < count
  let tsample = tstart + (n0 + n) * tconv + 1.5 * tclk
  let teoc = tstart + (n0 + n + 1) * tconv
  meas tran input find input_v at=$&tsample
  let at = teoc + 0.5 * tclk
  let code = 0
  foreach bit code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran level find v($bit) at=$&at
    let code = 2 * code + (level gt half)
  end
  let stream = 0
  let k = 1
  if with_stream eq 0
    let k = 13
  end
  while k <= 12
    let at = teoc + (k + 0.5) * tclk
    meas tran level find v(tst) at=$&at
    let stream = 2 * stream + (level gt half)
    let k = k + 1
  end
  echo "$&n $&input $&code $&stream" >> conversions.txt
  let n = n + 1
end
