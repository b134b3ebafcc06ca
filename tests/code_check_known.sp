code check on a known answer that the old 0.3 nC bound passed
.include tests/cases/code_known_p_share.inc
.include tests/cases/code_check.inc

.control
let figures_ok = (abs(cathodic - 0.3) le 0.005) * (abs(anodic - 53) le 0.1)
let figures_ok = figures_ok * (abs(residual + 0.141) le 0.002) * (abs(swing - 0.91) le 0.005)
let old_bound_ok = abs(residual) le 0.3
let verdict_ok = (code_ok eq 0) * (residual_ok eq 0) * (anodic_ok eq 0) * swing_ok * ended_ok
if figures_ok * old_bound_ok * verdict_ok = 1
  echo "PASS code check fails residual and anodic width on the known answer, which the old bound passed"
else
  echo "FAIL code check on the known answer (figures $&figures_ok, old bound $&old_bound_ok, verdict $&verdict_ok)"
end
.endc
.end
