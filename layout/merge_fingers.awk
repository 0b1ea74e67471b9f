# Parallel fingers of Magic's CTLE extraction merged

function si(text,   unit, scale) {
    unit = substr(text, length(text))
    scale = unit == "m" ? 1e-3 : unit == "u" ? 1e-6 : unit == "n" ? 1e-9 : unit == "p" ? 1e-12 : unit == "f" ? 1e-15 : unit == "a" ? 1e-18 : 0
    if (!scale && text !~ /^[-+0-9.eE]+$/) { print "unreadable value in the extraction: " text > "/dev/stderr"; exit 1 }
    return scale ? substr(text, 1, length(text) - 1) * scale : text + 0
}
function net(name) { return name in rename ? rename[name] : name }
function port(name) { return name ~ /^(inp|inn|outp|outn|ibias|cal|calb|vdd|vss)$/ }
# Name the source net of an input-pair finger after its tail; only an internal net is renamed
function tail(output, name,   other) {
    if ($2 != output && $4 != output) fail("finger " $1 " on " $3 " has no terminal on " output)
    other = $2 == output ? $4 : $2
    if (port(other)) fail("finger " $1 " on " $3 " joins " output " to port " other)
    if (other in rename && rename[other] != name) fail("net " other " is both " rename[other] " and " name)
    rename[other] = name
}
function fail(text) { print "merge_fingers: " text > "/dev/stderr"; failed = 1 }
/^\.subckt / || /^\.ends/ || /^\*/ || NF == 0 { next }
{ gsub(/#/, "_") }
# Group the fingers by model, gate, body, the pair of diffusion nets, w and l
/^X/ && $6 ~ /^sg13_(lv|hv)_[np]mos$/ {
    if ($2 == $3 && $3 == $4 && $4 == $5) next
    delete value
    for (i = 7; i <= NF; i++) { split($i, pair, "="); value[tolower(pair[1])] = pair[2] }
    low = $2 < $4 ? $2 : $4; high = $2 < $4 ? $4 : $2
    key = $6 " " $3 " " $5 " " low " " high " " value["w"] " " value["l"]
    if (!(key in count)) order[++groups] = key
    count[key]++
    area[key, $2] += si(value["ad"]); perimeter[key, $2] += si(value["pd"])
    area[key, $4] += si(value["as"]); perimeter[key, $4] += si(value["ps"])
    if ($3 == "inp") tail("outn", "tailp")
    if ($3 == "inn") tail("outp", "tailn")
    wired[$2]; wired[$3]; wired[$4]; wired[$5]
    next
}
/^X/ { for (i = 2; i <= NF && $i !~ /=/; i++) wired[$i]; kept[++lines] = $0; next }
/^C/ { kept[++lines] = $0; next }
{ print "unexpected line in the extraction: " $0 > "/dev/stderr"; failed = 1 }
END {
    for (name in wired) joined[net(name)]
    split("inp inn outp outn ibias cal calb vdd vss", ports, " ")
    for (n in ports) if (!(ports[n] in joined)) fail("port " ports[n] " has no device")
    if (failed || !groups) exit 1
    print "* ctle, extracted by Magic from build/layout/ctle.gds with parallel fingers merged (make layout)"
    print ".subckt ctle inp inn outp outn ibias cal calb vdd vss"
    for (n = 1; n <= groups; n++) {
        split(order[n], part, " "); key = order[n]; m = count[key]
        name = "XM_" net(part[2]) "_" net(part[4]) "_" net(part[5])
        if (++used[name] > 1) name = name "_" used[name]
        printf "%s %s %s %s %s %s w=%s l=%s ad=%.6g pd=%.6g as=%.6g ps=%.6g m=%d pre_layout=0\n",
            name, net(part[4]), net(part[2]), net(part[5]), net(part[3]), part[1],
            part[6], part[7], area[key, part[4]] / m, perimeter[key, part[4]] / m, area[key, part[5]] / m,
            perimeter[key, part[5]] / m, m | "sort"
    }
    close("sort")
    for (n = 1; n <= lines; n++) {
        $0 = kept[n]
        if ($1 ~ /^X/) {
            for (i = 2; i <= NF && $i !~ /=/; i++) $i = net($i)
            print | "sort"
            continue
        }
        a = net($2); b = net($3)
        if (a == b || si($4) <= 0) continue
        if (a > b) { swap = a; a = b; b = swap }
        if (!(a in joined)) loose[a]
        if (!(b in joined)) loose[b]
        farads[a " " b] += si($4)
    }
    for (both in farads) {
        split(both, node, " ")
        printf "Cw_%s_%s %s %s %.6g\n", node[1], node[2], node[1], node[2], farads[both] | "sort"
    }
    for (name in loose)
        if (name != "0" && !port(name)) printf "Rfloat_%s %s 0 1e15\n", name, name | "sort"
    close("sort")
    print ".ends ctle"
}
