import os, shutil
for k in ("SIGNOFF_HEADER","SIGNOFF_NETLIST","SIGNOFF_DIR"):
    print(k, os.environ.get(k))
shutil.copy(os.environ["SIGNOFF_HEADER"], "/tmp/koup/buf/header_tt.spice")
print("x = 1")
