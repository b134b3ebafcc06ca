* CODE VERDICT
.control
if code_ok = 1
  echo "PASS swing, anodic width, comparator end and residual at this code"
else
  echo "FAIL swing, anodic width, comparator end or residual at this code"
end
.endc
