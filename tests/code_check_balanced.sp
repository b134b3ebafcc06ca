code check on a known balanced answer just inside the bound
.include tests/cases/code_known_balanced.inc
.include tests/cases/code_check.inc

.control
let figures_ok = (abs(cathodic - 0.3) le 0.005) * (abs(anodic - 100) le 0.1)
let figures_ok = figures_ok * (abs(residual - 0.025) le 0.002) * (abs(swing - 0.91) le 0.005)
if figures_ok * code_ok = 1
  echo "PASS code check passes the known balanced answer at +0.025 nC"
else
  echo "FAIL code check on the known balanced answer (figures $&figures_ok, verdict $&code_ok)"
end
.endc
.end
