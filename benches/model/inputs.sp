* TRIM and DRIVE of the block decks, held by ideal sources at the block's supply
.param trim=155 drive=0
.func trim_bit(k) {floor(trim/2**k) - 2*floor(trim/2**(k+1))}

vdrive DRIVE 0 {drive*supply}
vtrim7 TRIM[7] 0 {trim_bit(7)*supply}
vtrim6 TRIM[6] 0 {trim_bit(6)*supply}
vtrim5 TRIM[5] 0 {trim_bit(5)*supply}
vtrim4 TRIM[4] 0 {trim_bit(4)*supply}
vtrim3 TRIM[3] 0 {trim_bit(3)*supply}
vtrim2 TRIM[2] 0 {trim_bit(2)*supply}
vtrim1 TRIM[1] 0 {trim_bit(1)*supply}
vtrim0 TRIM[0] 0 {trim_bit(0)*supply}
