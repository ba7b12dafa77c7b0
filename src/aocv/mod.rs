pub mod chain;
pub mod depth;
pub mod fit;
pub mod report;
pub mod script;
pub mod sta;

// NAMES

/// The two chains of one deck: the fit chain, tapped at the depths the derates are fitted over,
/// and the check chain, tapped at the depths OpenSTA is held to.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Chain {
    Fit,
    Check,
}

pub const CHAINS: [Chain; 2] = [Chain::Fit, Chain::Check];

/// The wire of the wire table between one stage and the next.
pub const WIRE: &str = "met2_200";
/// The cell of every stage and receiver.
pub const CELL: &str = "clkinv_8";
/// The port that drives both chains.
pub const INPUT: &str = "in";
/// Monte Carlo samples, in blocks of this many samples per ngspice process.
pub const SAMPLES: usize = 200;
pub const BLOCK: usize = 25;
pub const BASE_SEED: u64 = crate::pocv::BASE_SEED;

impl Chain {
    pub fn prefix(self) -> &'static str {
        match self {
            Chain::Fit => "f",
            Chain::Check => "c",
        }
    }

    pub fn stages(self) -> usize {
        match self {
            Chain::Fit => 16,
            Chain::Check => 12,
        }
    }

    /// The depths read from the chain: a tap after stage N is the far end of the wire that
    /// stage N drives, which loads it as the last stage of a chain of depth N is loaded.
    pub fn taps(self) -> &'static [usize] {
        match self {
            Chain::Fit => &[1, 2, 4, 8, 16],
            Chain::Check => &[3, 12],
        }
    }

    /// Stage k, counted from 1; stage `stages() + 1` is the receiver.
    pub fn instance(self, stage: usize) -> String {
        format!("{}{stage}", self.prefix())
    }

    /// The net from the output of stage k to the input of stage k + 1.
    pub fn net(self, stage: usize) -> String {
        format!("{}n{stage}", self.prefix())
    }
}

/// The input edge of a path delay.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum InputEdge {
    Rise,
    Fall,
}

pub const INPUT_EDGES: [InputEdge; 2] = [InputEdge::Rise, InputEdge::Fall];

impl InputEdge {
    pub fn word(self) -> &'static str {
        match self {
            InputEdge::Rise => "rise",
            InputEdge::Fall => "fall",
        }
    }
}

/// The measurement of the path delay from the input to the tap of `depth` on `chain`, for one
/// input edge, in a run tagged `tag` (`n` for the nominal run, `sK` for sample K).
pub fn measure(tag: &str, chain: Chain, depth: usize, edge: InputEdge) -> String {
    format!("{tag}_{}{depth}_{}", chain.prefix(), edge.word())
}
