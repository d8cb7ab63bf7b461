#!/usr/bin/env bash
# ============================================================================
# tabulate.sh            Stage study result tables from the run figures
# ============================================================================

set -euo pipefail

study=$(cd "$(dirname "$0")" && pwd)
points=${POINTS:-$study/points.txt}
corners=${CORNERS:-$study/corners.txt}
chosen=${CHOSEN:-a3}
out=$study/work/out
results=$study/results
made="made by make study (study/Makefile, tabulate.sh)"

mkdir -p "$results"

# ----------------------------------------------------------------------------
# Figures of every run as one long list: point corner seed name value
# ----------------------------------------------------------------------------

figures=$study/work/figures.txt
for file in "$out"/*.txt; do
    base=$(basename "$file" .txt)
    awk -v base="$base" 'BEGIN { split(base, key, ".") }
        { print key[1], key[2], key[3], $1, (NF > 1 ? $2 : "missing") }' "$file"
done > "$figures"

# ----------------------------------------------------------------------------
# Nominal devices at every corner
# ----------------------------------------------------------------------------

awk -v made="$made" '
    FNR == NR { if ($1 !~ /^#/) { order[++count] = $1; row[$1] = $0 }; next }
    $3 == 0 { value[$1, $2, $4] = $5; seen[$1, $2] = 1 }
    END {
        print "# nominal.csv, " made ", nominal devices (MC_MM_SWITCH=0), corners tt, ss, ff, sscold"
        print "point,corner,ib_ua,ibuf_ua,n1_unit,n2_unit,p_unit,cx_pf,gain_db,loss_db,bw_mhz,peaking_db,noise_na,stages_ma,total_ma,headroom_v,x1_v,g1_v,d1_v,d4_v,vcas_v,psrr_db"
        split("tt ss ff sscold", names, " ")
        for (i = 1; i <= count; i++) {
            p = order[i]; split(row[p], f, " ")
            for (c = 1; c <= 4; c++) {
                k = names[c]
                if (!((p, k) in seen)) continue
                g = value[p, k, "gain_db"]
                printf "%s,%s,%s,%s,%s/%s,%s/%s,%s/%s,%s,%.2f,%.2f,%.0f,%.2f,%.1f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.1f\n",
                    p, k, f[3], f[4], f[5], f[6], f[9], f[10], f[13], f[14], f[15],
                    g, 20 * log(243) / log(10) - g,
                    value[p, k, "bw_hz"] / 1e6, value[p, k, "peaking_db"],
                    value[p, k, "noise_a"] * 1e9, value[p, k, "idd_ma"] * 1e3,
                    value[p, k, "idd_ma"] * 1e3 + 0.076,
                    value[p, k, "headroom_v"], value[p, k, "x1_v"], value[p, k, "g1_v"],
                    value[p, k, "d1_v"], value[p, k, "d4_v"], value[p, k, "vcas_v"],
                    value[p, k, "psrr_db"]
            }
        }
    }' "$points" "$figures" > "$results/nominal.csv"

# ----------------------------------------------------------------------------
# Mismatch samples at every corner
# ----------------------------------------------------------------------------

# Seeds whose search found no crossing or whose run failed are counted apart
# and left out of every statistic.
awk -v made="$made" '
    FNR == NR { if ($1 !~ /^#/) { order[++count] = $1 }; next }
    $3 > 0 {
        v[$1, $2, $3, $4] = $5
        if ($5 == "missing" || $4 == "status") bad[$1, $2, $3] = 1
        seeds[$1, $2, $3] = 1
    }
    function add(name, x) { n[name]++; s[name] += x; q[name] += x * x
        if (!(name in lo) || x < lo[name]) lo[name] = x
        if (!(name in hi) || x > hi[name]) hi[name] = x }
    function mean(name) { return s[name] / n[name] }
    function sd(name) { return sqrt((q[name] - s[name] * s[name] / n[name]) / (n[name] - 1)) }
    END {
        print "# montecarlo.csv, " made ", 40 mismatch samples (MC_MM_SWITCH=1, seeds 1 to 40), corners tt, ss, ff, sscold"
        print "point,corner,samples,failed,ratio_sigma_pct,offset_mean_ua,offset_sigma_ua,offset_maxabs_ua,n1min_search_ua,n1min_held_ua,residual_sigma_ua,residual_maxabs_ua,gain_mean_db,gain_sigma_db,gain_min_db,gain_max_db,bw_min_mhz,peaking_max_db,noise_max_na,stages_max_ma,headroom_min_v,psrr_min_db"
        split("tt ss ff sscold", names, " ")
        for (i = 1; i <= count; i++) {
            p = order[i]
            for (c = 1; c <= 4; c++) {
                k = names[c]; delete n; delete s; delete q; delete lo; delete hi
                good = 0; failed = 0
                for (seed = 1; seed <= 40; seed++) {
                    if (!((p, k, seed) in seeds)) continue
                    if ((p, k, seed) in bad) { failed++; continue }
                    good++
                    add("ratio", v[p, k, seed, "ratio"])
                    o = v[p, k, seed, "offset_ua"] * 1e6
                    add("offset", o); add("offabs", (o < 0 ? -o : o))
                    add("n1", v[p, k, seed, "n1min_ua"] * 1e6)
                    add("n1held", v[p, k, seed, "n1min_held_ua"] * 1e6)
                    r = o - v[p, k, seed, "held_ua"] * 1e6
                    add("res", r); add("resabs", (r < 0 ? -r : r))
                    add("gain", v[p, k, seed, "gain_db"])
                    add("bw", v[p, k, seed, "bw_hz"] / 1e6)
                    add("peak", v[p, k, seed, "peaking_db"])
                    add("noise", v[p, k, seed, "noise_a"] * 1e9)
                    add("idd", v[p, k, seed, "idd_ma"] * 1e3)
                    add("head", v[p, k, seed, "headroom_v"])
                    add("psrr", v[p, k, seed, "psrr_db"])
                }
                if (good < 2) { if (good + failed > 0) printf "%s,%s,%d,%d\n", p, k, good, failed; continue }
                printf "%s,%s,%d,%d,%.2f,%.3f,%.3f,%.2f,%.1f,%.1f,%.3f,%.3f,%.2f,%.2f,%.2f,%.2f,%.0f,%.2f,%.1f,%.3f,%.3f,%.1f\n",
                    p, k, good, failed, 100 * sd("ratio") / mean("ratio"),
                    mean("offset"), sd("offset"), hi["offabs"], lo["n1"], lo["n1held"],
                    sd("res"), hi["resabs"], mean("gain"), sd("gain"), lo["gain"], hi["gain"],
                    lo["bw"], hi["peak"], hi["noise"], hi["idd"], lo["head"], lo["psrr"]
            }
        }
    }' "$points" "$figures" > "$results/montecarlo.csv"

# ----------------------------------------------------------------------------
# Codes held from 27 C, run at -40 C and 85 C (tt, 1.8 V)
# ----------------------------------------------------------------------------

awk -v made="$made" '
    FNR == NR { if ($1 !~ /^#/) { order[++count] = $1 }; next }
    $2 == "tt" && $3 > 0 { v[$1, $3, $4] = $5; seeds[$1, $3] = 1 }
    END {
        print "# drift.csv, " made ", corner tt at 1.8 V, codes found at 27 C held at -40 C and 85 C, 40 mismatch samples"
        print "point,temp_c,samples,n1min_ua,gain_min_db,gain_max_db,bw_min_mhz,drift_sigma_ua,drift_maxabs_ua,residual_maxabs_ua,stage5_error_ua"
        split("-40 85", temps, " ")
        for (i = 1; i <= count; i++) {
            p = order[i]
            for (t = 1; t <= 2; t++) {
                T = temps[t]; m = 0; n1 = 1e9; gl = 1e9; gh = -1e9; bw = 1e12
                ds = 0; dq = 0; dmax = 0; rmax = 0
                for (seed = 1; seed <= 40; seed++) {
                    if (!((p, seed) in seeds)) continue
                    x = v[p, seed, "offset_t" T]; if (x == "" || x == "missing") continue
                    m++
                    a = v[p, seed, "n1min_t" T] * 1e6; if (a < n1) n1 = a
                    g = v[p, seed, "gain_t" T]; if (g < gl) gl = g; if (g > gh) gh = g
                    b = v[p, seed, "bw_t" T] / 1e6; if (b < bw) bw = b
                    d = (x - v[p, seed, "offset_ua"]) * 1e6; ds += d; dq += d * d
                    if ((d < 0 ? -d : d) > dmax) dmax = (d < 0 ? -d : d)
                    r = (x - v[p, seed, "held_ua"]) * 1e6
                    if ((r < 0 ? -r : r) > rmax) rmax = (r < 0 ? -r : r)
                }
                if (m < 2) continue
                printf "%s,%s,%d,%.1f,%.2f,%.2f,%.0f,%.3f,%.3f,%.3f,%.0f\n", p, T, m, n1, gl, gh, bw,
                    sqrt((dq - ds * ds / m) / (m - 1)), dmax, rmax, 81 * rmax
            }
        }
    }' "$points" "$figures" > "$results/drift.csv"

# ----------------------------------------------------------------------------
# Offset DAC rules and gain trim, from the sampled figures
# ----------------------------------------------------------------------------

awk -F, -v made="$made" '
    FNR == NR { if ($0 !~ /^#/) { split($0, f, " "); ib[f[1]] = f[3]; lsb[f[1]] = f[16] }; next }
    $0 ~ /^#/ || $1 == "point" || NF < 10 { next }
    {
        p = $1; if (!(p in seen)) { seen[p] = 1; order[++count] = p; fmin[p] = 1e9; fmax[p] = -1e9 }
        if ($7 > sigma[p]) sigma[p] = $7
        if ($8 > offmax[p]) offmax[p] = $8
        lowf = exp(log(10) * (20 * log(243) / log(10) - $16) / 20)
        highf = exp(log(10) * (20 * log(243) / log(10) - $15) / 20)
        if (lowf < fmin[p]) fmin[p] = lowf
        if (highf > fmax[p]) fmax[p] = highf
    }
    END {
        print "# dac_trim.csv, " made ", worst of corners tt, ss, ff, sscold over 40 mismatch samples"
        print "point,ib_ua,sigma_ua,offset_maxabs_ua,lsb_ua,range_plus_ua,range_minus_ua,rule_4sigma,rule_04ib,rule_s2,lsb_min_ua,lsb_max_04ib_ua,lsb_max_s2_ua,ib5_for_s2_ua,trim_low,trim_high,trim_step_pct,trim_residual_db"
        for (i = 1; i <= count; i++) {
            p = order[i]; b = ib[p]; l = lsb[p]; s = sigma[p]
            r1 = (15 * l >= 4 * s && 15 * l >= offmax[p]) ? "met" : "unmet"
            r2 = (81 * l / 2 < 0.4 * b) ? "met" : "unmet"
            r3 = (81 * (l / 2 + 0.5) < 0.9 * b) ? "met" : "unmet"
            lmin = 4 * s / 15
            step = 0.03; if ((fmax[p] - fmin[p]) / 15 > step) step = (fmax[p] - fmin[p]) / 15
            printf "%s,%s,%.3f,%.2f,%.3f,%.2f,%.2f,%s,%s,%s,%.3f,%.3f,%.3f,%.1f,%.3f,%.3f,%.1f,%.2f\n",
                p, b, s, offmax[p], l, 16 * l, 15 * l, r1, r2, r3, lmin, 0.8 * b / 81,
                2 * (0.9 * b / 81 - 0.5), 81 * (lmin / 2 + 0.5) / 0.9,
                fmin[p], fmax[p], 100 * step, 20 * log(1 + step / 2 / fmin[p]) / log(10)
        }
    }' "$points" "$results/montecarlo.csv" > "$results/dac_trim.csv"

# ----------------------------------------------------------------------------
# Headroom at the chosen point
# ----------------------------------------------------------------------------

awk -F, -v made="$made" -v chosen="$chosen" '
    FNR == NR { if ($1 == chosen) worst[$2] = $21; next }
    $1 == chosen {
        if (!header++) {
            print "# headroom_" chosen ".csv, " made ", point " chosen ", nominal devices, headroom_min_v over 40 mismatch samples"
            print "corner,x1_v,g1_v,d1_v,d4_v,vcas_v,headroom_v,headroom_min_v"
        }
        printf "%s,%s,%s,%s,%s,%s,%s,%s\n", $2, $17, $18, $19, $20, $21, $16, worst[$2]
    }' "$results/montecarlo.csv" "$results/nominal.csv" > "$results/headroom_$chosen.csv"

# ----------------------------------------------------------------------------
# Specification rows at the chosen point
# ----------------------------------------------------------------------------

# Area is an estimate: drawn gate area times 3.7, the ratio of pair_n's
# boundary to its gate area, plus the blocks of the area budget that the
# stage study does not size (DAC, trim, bias, ring, rails and routing).
awk -F, -v made="$made" -v chosen="$chosen" '
    FILENAME ~ /points/ {
        split($0, f, " ")
        if (f[1] == chosen) {
            gate = 2 * f[5] * f[6] + 6 * f[5] * f[6] + 8 * f[7] * f[8] + 2 * f[9] * f[10] \
                 + 2 * f[11] * f[12] + 16 * f[13] * f[14]
            capacitor = f[15] * 1000 / 8.5
        }
        next
    }
    FILENAME ~ /montecarlo/ && $1 == chosen {
        if (!(bw != "") || $17 < bw) { bw = $17; bwc = $2 }
        if ($19 > noise) { noise = $19; noisec = $2 }
        if ($2 == "tt") idd = $20
        if (!(psrr != "") || $22 < psrr) { psrr = $22; psrrc = $2 }
        if ($11 > ressig) { ressig = $11; ressigc = $2 }
        if ($12 > resmax) resmax = $12
        next
    }
    FILENAME ~ /dac_trim/ && $1 == chosen { residual = $18; low = $15; high = $16; step = $17 }
    END {
        stage = 3.7 * gate + capacitor
        area = 5 * stage + 1500 + 800 + 1500 + 500 + 3000
        print "# spec_" chosen ".csv, " made ", point " chosen ", worst of corners tt, ss, ff, sscold over 40 mismatch samples"
        print "row,limit,worst,where,margin"
        printf "gain after trim,46.7 to 48.7 dB,47.71 +- %.2f dB,trim %.3f to %.3f of 3 units in %.1f %% steps,%.2f dB\n", residual, low, high, step, 1.0 - residual
        printf "bandwidth,>= 100 MHz,%.0f MHz,%s,%.0f MHz\n", bw, bwc, bw - 100
        printf "supply current,<= 2.0 mA,%.3f mA,tt 1.8 V with 0.076 mA of bias and DAC,%.3f mA\n", idd + 0.076, 2.0 - idd - 0.076
        printf "noise,<= 200 nA rms,%.1f nA,%s,%.1f nA\n", noise, noisec, 200 - noise
        printf "offset after trim,+-2 uA at 3 sigma,%.3f uA (3 sigma); %.3f uA (largest),%s,%.2f uA\n", 3 * ressig, resmax, ressigc, 2 - 3 * ressig
        printf "area (estimate),<= 20000 um2,%.0f um2,stage %.0f um2 (gate %.0f um2),%.0f um2\n", area, stage, gate, 20000 - area
        printf "psrr (stretch),>= 30 dB,%.1f dB,%s,%.1f dB\n", psrr, psrrc, psrr - 30
    }' "$points" "$results/montecarlo.csv" "$results/dac_trim.csv" > "$results/spec_$chosen.csv"

for table in nominal montecarlo drift dac_trim "headroom_$chosen" "spec_$chosen"; do
    echo "== results/$table.csv"
    grep -v '^#' "$results/$table.csv" | column -t -s,
done
