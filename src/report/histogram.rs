use std::fmt::Write;

pub const BAR_WIDTH: usize = 50;

/// Equal bins between minus and plus a limit, with an outer bin on either side for everything beyond.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bins {
    pub width: f64,
    /// bins between the limits, an even number
    pub inner: usize,
    /// decimals of the bin labels
    pub decimals: usize,
}

/// Errors in percent, -30 % to +30 %.
pub const PERCENT_BINS: Bins = Bins { width: 2.5, inner: 24, decimals: 1 };

/// Differences in ps, -100 ps to +100 ps.
pub const PICOSECOND_BINS: Bins = Bins { width: 10.0, inner: 20, decimals: 0 };

impl Bins {
    pub fn limit(&self) -> f64 {
        self.width * (self.inner / 2) as f64
    }

    /// Bin 0 holds values below minus the limit, the last bin the limit and above. An edge value goes to the bin above it.
    pub fn of(&self, value: f64) -> usize {
        let limit = self.limit();
        if value < -limit {
            0
        } else if value >= limit {
            self.inner + 1
        } else {
            1 + (((value + limit) / self.width).floor() as usize).min(self.inner - 1)
        }
    }

    pub fn counts(&self, values: &[f64]) -> Vec<usize> {
        let mut counts = vec![0; self.inner + 2];
        for &value in values {
            counts[self.of(value)] += 1;
        }
        counts
    }

    pub fn label(&self, bin: usize) -> String {
        let limit = self.limit();
        let decimals = self.decimals;
        if bin == 0 {
            format!("below {:+.decimals$}", -limit)
        } else if bin == self.inner + 1 {
            format!("{limit:+.decimals$} and above")
        } else {
            let low = -limit + (bin - 1) as f64 * self.width;
            format!("[{low:+.decimals$}, {:+.decimals$})", low + self.width)
        }
    }

    pub fn render(&self, title: &str, values: &[f64]) -> String {
        let counts = self.counts(values);
        let fullest = counts.iter().copied().max().unwrap_or(0);
        let mut text = format!("{title}, {} values\n", values.len());
        for (bin, &count) in counts.iter().enumerate() {
            let length = if fullest <= BAR_WIDTH { count } else { (count * BAR_WIDTH).div_ceil(fullest) };
            let bar = "#".repeat(length);
            writeln!(text, "{:>16} {bar} {count}", self.label(bin)).unwrap();
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn histogram_edges_and_outer_bins() {
        let bins = PERCENT_BINS;
        assert_eq!(bins.of(-30.0), 1);
        assert_eq!(bins.of(-30.0001), 0);
        assert_eq!(bins.of(-1000.0), 0);
        assert_eq!(bins.of(-2.5), 12);
        assert_eq!(bins.of(-0.0001), 12);
        assert_eq!(bins.of(0.0), 13);
        assert_eq!(bins.of(2.5), 14);
        assert_eq!(bins.of(29.9999), 24);
        assert_eq!(bins.of(30.0), 25);
        assert_eq!(bins.of(1000.0), 25);

        let counts = bins.counts(&[-31.0, -30.0, 0.0, 2.5, 2.4, 30.0, 45.0]);
        assert_eq!(counts.len(), 26);
        assert_eq!((counts[0], counts[1], counts[13], counts[14], counts[25]), (1, 1, 2, 1, 2));
        assert_eq!(counts.iter().sum::<usize>(), 7);

        assert_eq!(bins.label(0), "below -30.0");
        assert_eq!(bins.label(1), "[-30.0, -27.5)");
        assert_eq!(bins.label(13), "[+0.0, +2.5)");
        assert_eq!(bins.label(25), "+30.0 and above");
    }

    #[test]
    fn histogram_bars_are_scaled_to_the_fullest_bin() {
        let mut values = vec![1.0; 100];
        values.push(-10.0);
        let text = PERCENT_BINS.render("made up", &values);
        assert!(text.contains(&format!("{} 100\n", "#".repeat(BAR_WIDTH))), "{text}");
        assert!(text.contains("[-10.0, -7.5) # 1\n"), "{text}");
        assert!(text.contains("below -30.0  0\n"), "{text}");
        assert_eq!(text.lines().count(), 27);
    }

    #[test]
    fn picosecond_bins_edges_and_labels() {
        let bins = PICOSECOND_BINS;
        assert_eq!(bins.limit(), 100.0);
        assert_eq!(bins.of(-100.0), 1);
        assert_eq!(bins.of(-100.001), 0);
        assert_eq!(bins.of(-0.001), 10);
        assert_eq!(bins.of(0.0), 11);
        assert_eq!(bins.of(42.5), 15);
        assert_eq!(bins.of(99.999), 20);
        assert_eq!(bins.of(100.0), 21);
        assert_eq!(bins.of(-1578.5), 0);

        assert_eq!(bins.label(0), "below -100");
        assert_eq!(bins.label(1), "[-100, -90)");
        assert_eq!(bins.label(11), "[+0, +10)");
        assert_eq!(bins.label(21), "+100 and above");

        let text = bins.render("made up", &[-120.0, -10.0, 20.0, 20.0, 100.0]);
        assert!(text.starts_with("made up, 5 values\n"), "{text}");
        assert!(text.contains("below -100 # 1\n") && text.contains("[-10, +0) # 1\n"), "{text}");
        assert!(text.contains("[+20, +30) ## 2\n") && text.contains("+100 and above # 1\n"), "{text}");
        assert_eq!(text.lines().count(), 23);
    }
}
