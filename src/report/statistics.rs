use anyhow::{Result, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub count: usize,
    pub median_magnitude: f64,
    pub signed_median: f64,
    pub worst: f64,
    pub worst_at: String,
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("the median of no values is undefined");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len().is_multiple_of(2) { Ok((sorted[middle - 1] + sorted[middle]) / 2.0) } else { Ok(sorted[middle]) }
}

/// Count, medians and the error of largest magnitude, the first one winning a tie.
pub fn summarise(errors: &[(f64, String)]) -> Result<Summary> {
    let Some((first, first_at)) = errors.first() else {
        bail!("there are no errors to summarise");
    };
    let (mut worst, mut worst_at) = (*first, first_at);
    for (error, at) in &errors[1..] {
        if error.abs() > worst.abs() {
            worst = *error;
            worst_at = at;
        }
    }
    let magnitudes: Vec<f64> = errors.iter().map(|(error, _)| error.abs()).collect();
    let signed: Vec<f64> = errors.iter().map(|(error, _)| *error).collect();
    Ok(Summary {
        count: errors.len(),
        median_magnitude: median(&magnitudes)?,
        signed_median: median(&signed)?,
        worst,
        worst_at: worst_at.clone(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn labelled(values: &[f64]) -> Vec<(f64, String)> {
        values.iter().enumerate().map(|(position, value)| (*value, format!("at {position}"))).collect()
    }

    #[test]
    fn medians_of_odd_even_and_single_counts() {
        assert_eq!(median(&[3.0, -1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[7.5]).unwrap(), 7.5);
        assert!(median(&[]).is_err());
    }

    #[test]
    fn worst_is_found_in_either_order() {
        for values in [[3.0, -5.0], [-5.0, 3.0]] {
            let summary = summarise(&labelled(&values)).unwrap();
            assert_eq!(summary.worst, -5.0, "{values:?}");
        }
        for values in [[4.0, -4.5], [-4.5, 4.0]] {
            assert_eq!(summarise(&labelled(&values)).unwrap().worst, -4.5, "{values:?}");
        }
        let summary = summarise(&labelled(&[1.0, 6.0, -2.0])).unwrap();
        assert_eq!((summary.worst, summary.worst_at.as_str()), (6.0, "at 1"));
        let summary = summarise(&labelled(&[2.0, -2.0])).unwrap();
        assert_eq!((summary.worst, summary.worst_at.as_str()), (2.0, "at 0"));
    }

    #[test]
    fn summary_of_even_count_and_single_entry() {
        let summary = summarise(&labelled(&[-4.0, 1.0, -2.0, 3.0])).unwrap();
        assert_eq!(summary.count, 4);
        assert_eq!(summary.median_magnitude, 2.5);
        assert_eq!(summary.signed_median, -0.5);

        let summary = summarise(&labelled(&[-1.25])).unwrap();
        assert_eq!(
            summary,
            Summary { count: 1, median_magnitude: 1.25, signed_median: -1.25, worst: -1.25, worst_at: "at 0".into() }
        );
        assert!(summarise(&[]).is_err());
    }
}
