import os

pid = os.getppid()
fields = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
if "ngspice" not in open(f"/proc/{pid}/comm").read():
    pid = int(fields[1])
    fields = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
ticks = int(fields[11]) + int(fields[12])
print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.1f}")
