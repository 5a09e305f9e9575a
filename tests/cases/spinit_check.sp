* Start-up file check: prints what the kit's spinit sets

v1 a 0 1
r1 a 0 1k

.control
set num_threads=1
op
strcmp hsa_differs $ngbehavior hsa
echo "hsa_differs = $hsa_differs"
if $?ng_nomodcheck
  echo "nomodcheck = 1"
else
  echo "nomodcheck = 0"
end
.endc
.end
