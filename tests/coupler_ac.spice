Coupler AC test
.include coupler.spice

* drive one coil at a time, every n end grounded
xcoil t1p 0 t1c t2p 0 t2c t3p 0 t3c rp 0 rc coupler
i_t1p 0 t1p dc 0 ac 0
i_t2p 0 t2p dc 0 ac 0
i_t3p 0 t3p dc 0 ac 0
i_rp 0 rp dc 0 ac 0

.control
set num_threads=1
define relerr(value, target) abs(value / target - 1)
set failures = 0

* read inductances at 100 MHz, where the shunt loss is negligible, and Q at 2 GHz
foreach drive t1p t2p t3p rp
  alter @i_{$drive}[acmag] = 1
  ac lin 1 100e6 100e6
  foreach sense t1p t2p t3p rp
    let inductance = imag(v($sense)) / (2 * pi * 100e6)
    set m_{$drive}_{$sense} = "$&inductance"
  end
  let inductance = imag(v($drive)) / (2 * pi * 100e6)
  echo "L $drive = $&inductance H, expected 5e-09"
  if relerr(inductance, 5e-9) > 0.01
    echo "FAIL: L of $drive is more than 1% off"
    let count = $failures + 1
    set failures = "$&count"
  end

  ac lin 1 2e9 2e9
  let quality = imag(v($drive)) / real(v($drive))
  echo "Q $drive = $&quality at 2 GHz, expected 4"
  if relerr(quality, 4) > 0.01
    echo "FAIL: Q of $drive is more than 1% off"
    let count = $failures + 1
    set failures = "$&count"
  end
  alter @i_{$drive}[acmag] = 0
end

* check each coupling both ways round
let k = vector(12)
let target = vector(12)
let k[0] = $m_t1p_rp / sqrt($m_t1p_t1p * $m_rp_rp)
let k[1] = $m_rp_t1p / sqrt($m_t1p_t1p * $m_rp_rp)
let k[2] = $m_t2p_rp / sqrt($m_t2p_t2p * $m_rp_rp)
let k[3] = $m_rp_t2p / sqrt($m_t2p_t2p * $m_rp_rp)
let k[4] = $m_t3p_rp / sqrt($m_t3p_t3p * $m_rp_rp)
let k[5] = $m_rp_t3p / sqrt($m_t3p_t3p * $m_rp_rp)
let k[6] = $m_t1p_t2p / sqrt($m_t1p_t1p * $m_t2p_t2p)
let k[7] = $m_t2p_t1p / sqrt($m_t1p_t1p * $m_t2p_t2p)
let k[8] = $m_t2p_t3p / sqrt($m_t2p_t2p * $m_t3p_t3p)
let k[9] = $m_t3p_t2p / sqrt($m_t2p_t2p * $m_t3p_t3p)
let k[10] = $m_t1p_t3p / sqrt($m_t1p_t1p * $m_t3p_t3p)
let k[11] = $m_t3p_t1p / sqrt($m_t1p_t1p * $m_t3p_t3p)
let target[0] = 0.008
let target[1] = 0.008
let target[2] = 0.008
let target[3] = 0.008
let target[4] = 0.008
let target[5] = 0.008
let target[6] = -0.02
let target[7] = -0.02
let target[8] = -0.02
let target[9] = -0.02
let target[10] = -0.005
let target[11] = -0.005
set names = ( t1p-rp rp-t1p t2p-rp rp-t2p t3p-rp rp-t3p t1p-t2p t2p-t1p t2p-t3p t3p-t2p t1p-t3p t3p-t1p )
let index = 0
foreach name $names
  let value = k[index]
  let expected = target[index]
  echo "k $name = $&value, expected $&expected"
  if relerr(value, expected) > 0.01
    echo "FAIL: k $name is more than 1% off"
    let count = $failures + 1
    set failures = "$&count"
  end
  let index = index + 1
end

echo "coupler failures = $failures"
.endc
.end
