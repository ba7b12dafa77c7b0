use std::fmt::Write;

pub const BIN_WIDTH_PCT: f64 = 2.5;
const INNER_BINS: usize = 24; // -30 % to +30 %
pub const BAR_WIDTH: usize = 50;

pub fn histogram_limit() -> f64 {
    BIN_WIDTH_PCT * (INNER_BINS / 2) as f64
}

/// Bin 0 holds values below -30 %, the last bin +30 % and above. An edge value goes to the bin above it.
pub fn bin_of(value: f64) -> usize {
    let limit = histogram_limit();
    if value < -limit {
        0
    } else if value >= limit {
        INNER_BINS + 1
    } else {
        1 + (((value + limit) / BIN_WIDTH_PCT).floor() as usize).min(INNER_BINS - 1)
    }
}

pub fn histogram(values: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; INNER_BINS + 2];
    for &value in values {
        counts[bin_of(value)] += 1;
    }
    counts
}

fn bin_label(bin: usize) -> String {
    let limit = histogram_limit();
    if bin == 0 {
        format!("below {:+.1}", -limit)
    } else if bin == INNER_BINS + 1 {
        format!("{limit:+.1} and above")
    } else {
        let low = -limit + (bin - 1) as f64 * BIN_WIDTH_PCT;
        format!("[{low:+.1}, {:+.1})", low + BIN_WIDTH_PCT)
    }
}

pub fn render_histogram(title: &str, values: &[f64]) -> String {
    let counts = histogram(values);
    let fullest = counts.iter().copied().max().unwrap_or(0);
    let mut text = format!("{title}, {} values\n", values.len());
    for (bin, &count) in counts.iter().enumerate() {
        let length = if fullest <= BAR_WIDTH { count } else { (count * BAR_WIDTH).div_ceil(fullest) };
        let bar = "#".repeat(length);
        writeln!(text, "{:>16} {bar} {count}", bin_label(bin)).unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn histogram_edges_and_outer_bins() {
        assert_eq!(bin_of(-30.0), 1);
        assert_eq!(bin_of(-30.0001), 0);
        assert_eq!(bin_of(-1000.0), 0);
        assert_eq!(bin_of(-2.5), 12);
        assert_eq!(bin_of(-0.0001), 12);
        assert_eq!(bin_of(0.0), 13);
        assert_eq!(bin_of(2.5), 14);
        assert_eq!(bin_of(29.9999), 24);
        assert_eq!(bin_of(30.0), 25);
        assert_eq!(bin_of(1000.0), 25);

        let counts = histogram(&[-31.0, -30.0, 0.0, 2.5, 2.4, 30.0, 45.0]);
        assert_eq!(counts.len(), 26);
        assert_eq!((counts[0], counts[1], counts[13], counts[14], counts[25]), (1, 1, 2, 1, 2));
        assert_eq!(counts.iter().sum::<usize>(), 7);

        assert_eq!(bin_label(0), "below -30.0");
        assert_eq!(bin_label(1), "[-30.0, -27.5)");
        assert_eq!(bin_label(13), "[+0.0, +2.5)");
        assert_eq!(bin_label(25), "+30.0 and above");
    }

    #[test]
    fn histogram_bars_are_scaled_to_the_fullest_bin() {
        let mut values = vec![1.0; 100];
        values.push(-10.0);
        let text = render_histogram("made up", &values);
        assert!(text.contains(&format!("{} 100\n", "#".repeat(BAR_WIDTH))), "{text}");
        assert!(text.contains("[-10.0, -7.5) # 1\n"), "{text}");
        assert!(text.contains("below -30.0  0\n"), "{text}");
        assert_eq!(text.lines().count(), 27);
    }
}
