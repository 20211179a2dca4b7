# CM3 mismatch statistics

# Collect the per-sample figures of the mismatch logs
/^s[0-9]+_[a-z0-9_]+ = / {
    name = $1
    sub(/^s[0-9]+_/, "", name)
    n[name]++
    sum[name] += $3
    sq[name] += $3 * $3
}

# Print mean and sample sigma, in percent of the mean for the ratios
END {
    r = 1.6180340
    target["w0_ratio"] = r ^ -10
    target["w1_ratio"] = r ^ -9
    target["w1_over_w0"] = r
    for (name in n) {
        mean = sum[name] / n[name]
        sigma = sqrt((sq[name] - n[name] * mean * mean) / (n[name] - 1))
        printf "%s_mean = %.6g\n", name, mean
        if (name ~ /^pelgrom/)
            continue
        printf "%s_samples = %d\n", name, n[name]
        printf "%s_sigma = %.6g\n", name, sigma
        if (name ~ /ratio|over_w0$/) {
            printf "%s_sigma_pct = %.4g\n", name, 100 * sigma / mean
            printf "%s_3sigma_pct = %.4g\n", name, 300 * sigma / mean
            printf "%s_mean_err_pct = %.4g\n", name, 100 * (mean / target[name] - 1)
        }
    }
}
