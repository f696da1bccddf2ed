column VDDL 2.60
column IOVSS 2.60
column VSS 7.40
column VDDH 7.40

# the core supply's capacitor below the VDDL and VSS rails, the IO supply's below the
# pads' well strips and above their n-tap band
group core nmos {MC1} -top 163.0
group io pmos {MC2}

rail VDDL
rail IOVSS
