* --------------------------------------------------------------------------
* trim_codes.inc   Static trim pins of the replica, centre codes
* --------------------------------------------------------------------------

.param trim_in  = 512
.param trim_out = 512
.func  trim_bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* input trim
vti0 ti0 0 {vdd * trim_bit(trim_in, 0)}
vti1 ti1 0 {vdd * trim_bit(trim_in, 1)}
vti2 ti2 0 {vdd * trim_bit(trim_in, 2)}
vti3 ti3 0 {vdd * trim_bit(trim_in, 3)}
vti4 ti4 0 {vdd * trim_bit(trim_in, 4)}
vti5 ti5 0 {vdd * trim_bit(trim_in, 5)}
vti6 ti6 0 {vdd * trim_bit(trim_in, 6)}
vti7 ti7 0 {vdd * trim_bit(trim_in, 7)}
vti8 ti8 0 {vdd * trim_bit(trim_in, 8)}
vti9 ti9 0 {vdd * trim_bit(trim_in, 9)}

* output trim
vto0 to0 0 {vdd * trim_bit(trim_out, 0)}
vto1 to1 0 {vdd * trim_bit(trim_out, 1)}
vto2 to2 0 {vdd * trim_bit(trim_out, 2)}
vto3 to3 0 {vdd * trim_bit(trim_out, 3)}
vto4 to4 0 {vdd * trim_bit(trim_out, 4)}
vto5 to5 0 {vdd * trim_bit(trim_out, 5)}
vto6 to6 0 {vdd * trim_bit(trim_out, 6)}
vto7 to7 0 {vdd * trim_bit(trim_out, 7)}
vto8 to8 0 {vdd * trim_bit(trim_out, 8)}
vto9 to9 0 {vdd * trim_bit(trim_out, 9)}
