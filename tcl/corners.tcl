# corners.tcl: the corners, supply bias and study conditions

namespace eval frlevel::corners {
    namespace path ::frlevel
}

proc frlevel::corners::read {{file ""}} {
    if {$file eq ""} {
        set file [frlevel::path corners.tcl]
    }
    set text [frlevel::read_file $file]
    variable current [dict create corners {} bias {} conditions {}]
    set child [interp create -safe]
    foreach name [$child eval {info commands}] {
        $child hide $name
    }
    foreach name {corner bias condition} {
        $child alias $name frlevel::corners::statement $name
    }
    set failed [catch {$child invokehidden eval $text} message options]
    interp delete $child
    if {$failed} {
        set line [expr {[dict exists $options -errorline] ? [dict get $options -errorline] : "?"}]
        fail $file "line $line: $message"
    }
    foreach name {tt ss ff} {
        if {![dict exists $current corners $name]} {
            fail $file "has no corner $name"
        }
    }
    return $current
}

proc frlevel::corners::statement {kind name args} {
    variable current
    if {$kind eq "bias"} {
        set args [linsert $args 0 $name]
    }
    if {[llength $args] % 2} {
        return -code error "$kind $name: settings must come in pairs"
    }
    switch -- $kind {
        corner {
            foreach key {process vddl vddh temp} {
                if {![dict exists $args $key]} {
                    return -code error "corner $name has no $key"
                }
            }
            foreach key {vddl vddh temp} {
                if {![string is double -strict [dict get $args $key]]} {
                    return -code error "corner $name: $key is not a number"
                }
            }
            dict set current corners $name $args
        }
        bias {
            dict set current bias $args
        }
        condition {
            if {![dict exists $args corner] || ![dict exists $current corners [dict get $args corner]]} {
                return -code error "condition $name names no known corner"
            }
            set base [dict get $current corners [dict get $args corner]]
            dict set current conditions $name [dict merge $base [dict remove $args corner]]
        }
    }
    return
}

# a TOML file as a dict, through python's tomllib, with the files that it includes: paths
# are the project root's, tables add up and arrays of tables follow one another, as signoff
# reads them, and a key that two files set differently stops the reader
proc frlevel::corners::read_toml {file} {
    package require json
    variable read_files
    if {![file readable $file]} {
        fail $file "cannot be read"
    }

    # each read starts python, so a file read before is taken again while the text of
    # every file that it was read from is the same
    set key [file normalize $file]
    if {[info exists read_files($key)]} {
        lassign $read_files($key) stamps data
        if {[stamps [dict keys $stamps]] eq $stamps} {
            return $data
        }
    }

    set script {import json, os, sys, tomllib
read = []
origins = {}
def load(path, seen):
    read.append(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as error:
        raise ValueError(f"{path} cannot be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}")
    for name in data.get("vars", {}):
        origins.setdefault(name, path)
    names = data.pop("include", [])
    if isinstance(names, str):
        names = [names]
    for name in names:
        merge(data, load(os.path.join(sys.argv[2], name), seen + [path]), name)
    return data
def merge(into, other, name):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = value + into[key]
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, name)
        elif into[key] != value:
            raise ValueError(f"{key} is set here and in the included {name}")
try:
    data = load(sys.argv[1], [])
    print(json.dumps({"data": data, "files": read, "origins": origins}))
except ValueError as error:
    print(error)
    sys.exit(1)}
    if {[catch {exec python3 -c $script $file [path] 2>@1} text]} {
        regsub {\n?child process exited abnormally$} $text {} text
        fail $file "cannot be read as TOML: [lindex [split [string trim $text] \n] end]"
    }
    set answer [json::json2dict $text]
    set data [dict get $answer data]
    set read_files($key) [list [stamps [lmap path [dict get $answer files] {file normalize $path}]] $data \
        [dict get $answer origins]]
    return $data
}

# the file whose own [vars] sets a key, the configuration itself or a file that it
# includes; "" where none does
proc frlevel::corners::origin {file name} {
    variable read_files
    read_toml $file
    set origins [lindex $read_files([file normalize $file]) 2]
    return [expr {[dict exists $origins $name] ? [file normalize [dict get $origins $name]] : ""}]
}

# each file with its text, or "missing"; a modification time is too coarse for a file
# rewritten within the second
proc frlevel::corners::stamps {files} {
    set stamps [dict create]
    foreach path $files {
        if {[file readable $path]} {
            dict set stamps $path [list text [read_file $path]]
        } else {
            dict set stamps $path missing
        }
    }
    return $stamps
}

# differences between corners.tcl and the corners of signoff's limits file
proc frlevel::corners::compare {corners limits} {
    set differences {}
    set listed {}
    if {![dict exists $limits corner]} {
        return [list "the limits file has no corner"]
    }
    foreach corner [dict get $limits corner] {
        set name [dict get $corner name]
        lappend listed $name
        if {![dict exists $corners corners $name]} {
            lappend differences "corner $name is in the limits file only"
            continue
        }
        set ours [dict get $corners corners $name]
        set pairs [list process process vddl vdd temp temp]
        foreach {key theirs} $pairs {
            set value [expr {[dict exists $corner $theirs] ? [dict get $corner $theirs] : "(none)"}]
            if {![same [dict get $ours $key] $value]} {
                lappend differences "corner $name: $key is [dict get $ours $key] here and $value in the limits file"
            }
        }
        set vddh [expr {[dict exists $corner params vddh] ? [dict get $corner params vddh] : "(none)"}]
        if {![same [dict get $ours vddh] $vddh]} {
            lappend differences "corner $name: vddh is [dict get $ours vddh] here and $vddh in the limits file"
        }
        foreach key {res cap} {
            set mine [expr {[dict exists $ours $key] ? [dict get $ours $key] : "typ"}]
            set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            if {$mine ne $value} {
                lappend differences "corner $name: $key is $mine here and $value in the limits file"
            }
        }
    }
    foreach name [dict keys [dict get $corners corners]] {
        if {$name ni $listed} {
            lappend differences "corner $name is in corners.tcl only"
        }
    }
    return $differences
}

proc frlevel::corners::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) < 1e-9}]
    }
    return [expr {$a eq $b}]
}
