import os
import re
import sys

# Stands in for ngspice. With -p it answers each echo, meas and print and misbehaves as FAKE_NGSPICE asks;
# with -b DECK it prints every kw_ quantity that the deck measures, lets or prints, once.
mode = os.environ.get("FAKE_NGSPICE", "")
log = os.environ.get("FAKE_NGSPICE_LOG")
transients = 0
# a find of v(out) reads the last input wave at that time, as the output of a buffer that has settled would
wave = []
# batch values by the first word of the quantity; any other quantity is 100 ps
BATCH = {"npts": 200.0, "edge": 100.0, "ohms": 900.0}


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def level(at):
    times, values = wave[0::2], wave[1::2]
    for k in range(1, len(times)):
        if at <= times[k]:
            return values[k - 1] + (values[k] - values[k - 1]) * (at - times[k - 1]) / (times[k] - times[k - 1])
    return values[-1]


# BATCH
if sys.argv[1:2] == ["-b"]:
    say("Note: Compatibility modes selected: hs a")
    for name, tag in dict.fromkeys(re.findall(r"\bkw_(\w+?)__(\w+)", open(sys.argv[2]).read())):
        value = next((value for start, value in BATCH.items() if name.startswith(start)), 1e-10)
        say(f"kw_{name}__{tag} = {value:e}")
    sys.exit(0)

# SESSION
for line in sys.stdin:
    command = line.strip()
    if log:
        with open(log, "a") as handle:
            handle.write(command + "\n")
    say(f"ngspice 1 -> {command}")
    if command.startswith("echo "):
        say(command[5:])
    elif command.startswith("source") and mode == "bad_deck":
        say("Error: unknown subckt: xdut")
    elif command.startswith("source"):
        say("Note: No compatibility mode selected!" if mode == "no_mode" else "Note: Compatibility modes selected: hs a")
    elif command.startswith("tran"):
        transients += 1
        if mode == "die" or (mode == "die_once" and transients == 2):
            sys.exit(3)
        if mode == "interrupted":
            say("tran simulation interrupted")
        if mode == "odd_error":
            say("Error: something unexpected")
    elif re.match(r"alter @vin_\w+\[pwl\]", command):
        wave = [float(word) for word in command.split("[", 2)[2].strip(" ]").split()]
    elif command.startswith("meas") and " find v(out) at=" in command:
        say(f"{command.split()[2]}            =  {level(float(command.rsplit('=', 1)[1])):e}")
    elif command.startswith("meas") and " find v(xdut.in_bar) at=" in command:
        # an own cell's input inverter, settled: the complement of the input
        say(f"{command.split()[2]}            =  {max(wave[1::2]) - level(float(command.rsplit('=', 1)[1])):e}")
    elif command.startswith("meas") and " when v(xdut.in_bar)=" in command:
        # the inverter enters its band 100 ps after the first switch
        entered = float(re.search(r"td=(\S+)", command).group(1)) + 1e-10
        say(f"{command.split()[2]}            =  {entered:e}")
    elif command.startswith("meas"):
        name = command.split()[2]
        if mode == "garbled":
            say(f"{name}            =  not-a-number")
        elif mode == "other_tag":
            say(re.sub(r"__\w+", "__elsewhere", name) + " = 1.0e-10")
        else:
            say(f"{name}            =  1.000000e-10 targ=  2.000000e-10 trig=  1.000000e-10")
    elif command.startswith("print"):
        say(f"{command.split()[1]} = 2.000000e+02")
    elif command == "quit":
        break
