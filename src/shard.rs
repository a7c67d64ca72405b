//! Shards of the job list

use anyhow::{Result, bail};
use std::ops::Range;

/// Part `k` of `n` (1-based) of a job list, as given by `--shard K/N`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Shard {
    pub k: usize,
    pub n: usize,
}

impl std::str::FromStr for Shard {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Shard> {
        let Some((k, n)) = text.split_once('/') else {
            bail!("--shard {text}: expected K/N, e.g. 1/2");
        };
        let (Ok(k), Ok(n)) = (k.trim().parse::<usize>(), n.trim().parse::<usize>()) else {
            bail!("--shard {text}: K and N must be whole numbers, e.g. 1/2");
        };
        if n == 0 {
            bail!("--shard {text}: N must be at least 1");
        }
        if k == 0 || k > n {
            bail!("--shard {text}: K must be 1 to {n}");
        }
        Ok(Shard { k, n })
    }
}

impl std::fmt::Display for Shard {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}/{}", self.k, self.n)
    }
}

impl Shard {
    /// The whole list as one part.
    pub const WHOLE: Shard = Shard { k: 1, n: 1 };

    /// The jobs of this part in a list of `total`: contiguous, and the parts' counts differ by
    /// at most one. Parts beyond the list's length are empty.
    pub fn range(&self, total: usize) -> Range<usize> {
        total * (self.k - 1) / self.n..total * self.k / self.n
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parts_are_disjoint_and_cover_the_list_in_order() {
        for total in [0, 1, 2, 3, 5, 7, 10, 49, 245] {
            for n in 1..=3 {
                let parts: Vec<Range<usize>> = (1..=n).map(|k| Shard { k, n }.range(total)).collect();
                eprintln!("{total} jobs in {n} parts: {parts:?}");
                let joined: Vec<usize> = parts.iter().flat_map(|r| r.clone()).collect();
                assert_eq!(joined, (0..total).collect::<Vec<_>>(), "{total} jobs, {n} parts");
                let sizes: Vec<usize> = parts.iter().map(|r| r.len()).collect();
                let (least, most) = (sizes.iter().min().unwrap(), sizes.iter().max().unwrap());
                assert!(most - least <= 1, "{total} jobs, {n} parts: sizes {sizes:?}");
            }
        }
    }

    #[test]
    fn fewer_jobs_than_parts_leaves_parts_empty() {
        let parts: Vec<Range<usize>> = (1..=3).map(|k| Shard { k, n: 3 }.range(2)).collect();
        assert_eq!(parts.iter().map(|r| r.len()).sum::<usize>(), 2);
        assert_eq!(parts.iter().filter(|r| r.is_empty()).count(), 1);
        assert!(Shard { k: 1, n: 1 }.range(0).is_empty());
    }

    #[test]
    fn unequal_lists_split_into_near_equal_parts() {
        assert_eq!(Shard { k: 1, n: 2 }.range(7), 0..3);
        assert_eq!(Shard { k: 2, n: 2 }.range(7), 3..7);
        assert_eq!(Shard { k: 1, n: 3 }.range(10), 0..3);
        assert_eq!(Shard { k: 2, n: 3 }.range(10), 3..6);
        assert_eq!(Shard { k: 3, n: 3 }.range(10), 6..10);
        assert_eq!(Shard { k: 1, n: 1 }.range(5), 0..5);
    }

    #[test]
    fn parse_accepts_k_of_n() {
        assert_eq!("1/2".parse::<Shard>().unwrap(), Shard { k: 1, n: 2 });
        assert_eq!("2/2".parse::<Shard>().unwrap(), Shard { k: 2, n: 2 });
        assert_eq!("1/1".parse::<Shard>().unwrap(), Shard::WHOLE);
        assert_eq!("3/3".parse::<Shard>().unwrap().to_string(), "3/3");
    }

    #[test]
    fn parse_refuses_garbled_and_out_of_range() {
        for bad in ["", "1", "1/", "/2", "a/2", "1/b", "1/2/3", "-1/2", "1.5/2", "0/2", "3/2", "0/0", "1/0"] {
            let e = bad.parse::<Shard>().expect_err(bad).to_string();
            eprintln!("--shard {bad:?}: {e}");
            assert!(e.starts_with("--shard"), "{e}");
            assert!(!e.contains('\n'), "{e}");
        }
    }
}
