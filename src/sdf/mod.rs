//! SDF delay files

pub mod check_triples;
pub mod merge;
pub mod read;
pub mod write;

/// One value `(min:typ:max)`: a delay in ns, or the header's supply in V or temperature in
/// degrees Celsius. A field left empty in the file is `None`; a single value `(a)` is read
/// as `a` in all three fields.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Triple {
    pub min: Option<f64>,
    pub typ: Option<f64>,
    pub max: Option<f64>,
}

impl Triple {
    /// The same value in all three fields.
    pub fn all(value: f64) -> Triple {
        Triple {
            min: Some(value),
            typ: Some(value),
            max: Some(value),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Posedge,
    Negedge,
}

impl Edge {
    pub fn keyword(&self) -> &'static str {
        match self {
            Edge::Posedge => "posedge",
            Edge::Negedge => "negedge",
        }
    }
}

/// The input side of an IOPATH: `A` or `(posedge A)`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub edge: Option<Edge>,
}

impl Port {
    pub fn plain(name: &str) -> Port {
        Port {
            name: name.to_string(),
            edge: None,
        }
    }
}

/// One entry of an ABSOLUTE block. `values` holds one triple (rise and fall alike) or two
/// (rise, then fall); `line` is the 1-based line where the IOPATH or INTERCONNECT opens.
#[derive(Debug, Clone, PartialEq)]
pub enum Delay {
    IoPath {
        cond: Option<String>,
        from: Port,
        to: String,
        values: Vec<Triple>,
        line: usize,
    },
    Interconnect {
        from: String,
        to: String,
        values: Vec<Triple>,
        line: usize,
    },
}

/// One CELL; `instance` is empty for the top of the design.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfCell {
    pub celltype: String,
    pub instance: String,
    pub delays: Vec<Delay>,
    pub line: usize,
}

/// A whole delay file. Every delay is held in ns, so the writer writes `(TIMESCALE 1ns)`
/// whatever unit the file read had. Quoted header entries keep their text as written,
/// without the quotes.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayFile {
    /// The `//` comment lines before `(DELAYFILE`, without the slashes.
    pub comments: Vec<String>,
    pub sdfversion: String,
    pub design: Option<String>,
    pub date: Option<String>,
    pub vendor: Option<String>,
    pub program: Option<String>,
    pub version: Option<String>,
    /// Hierarchy divider, `/` or `.`.
    pub divider: Option<char>,
    /// Supply in V, as the header gives it (fields may be empty).
    pub voltage: Option<Triple>,
    pub process: Option<String>,
    /// Temperature in degrees Celsius, as the header gives it (fields may be empty).
    pub temperature: Option<Triple>,
    /// The TIMESCALE of the file read, such as `1ns` or `100ps`; the values are in ns.
    pub timescale: String,
    pub cells: Vec<SdfCell>,
}

/// One IOPATH with the cell it belongs to; rise and fall in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct IoPathEntry<'a> {
    pub instance: &'a str,
    pub celltype: &'a str,
    pub cond: Option<&'a str>,
    pub from: &'a Port,
    pub to: &'a str,
    pub rise: Triple,
    pub fall: Triple,
    pub line: usize,
}

impl DelayFile {
    /// Every IOPATH in file order. A single value stands for rise and fall alike; an entry
    /// without values (never read, only built) gives empty triples.
    pub fn iopaths(&self) -> impl Iterator<Item = IoPathEntry<'_>> + '_ {
        self.cells.iter().flat_map(|cell| {
            cell.delays.iter().filter_map(move |delay| match delay {
                Delay::IoPath {
                    cond,
                    from,
                    to,
                    values,
                    line,
                } => {
                    let rise = values.first().copied().unwrap_or_default();
                    let fall = values.get(1).copied().unwrap_or(rise);
                    Some(IoPathEntry {
                        instance: &cell.instance,
                        celltype: &cell.celltype,
                        cond: cond.as_deref(),
                        from,
                        to,
                        rise,
                        fall,
                        line: *line,
                    })
                }
                Delay::Interconnect { .. } => None,
            })
        })
    }
}

#[cfg(test)]
pub(crate) mod fixtures {
    /// OpenSTA 3.1.0 `write_sdf -include_typ` on one sg13g2_mux2_1 (typ, 1.20 V, 25 degrees
    /// Celsius), three decimals, with the date.
    pub const MUX2_THREE_DIGITS: &str = r#"(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (DATE "Sun Dec 20 12:41:52 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a0 u1/A0 (0.000:0.000:0.000))
    (INTERCONNECT a1 u1/A1 (0.000:0.000:0.000))
    (INTERCONNECT s u1/S (0.000:0.000:0.000))
    (INTERCONNECT u1/X x (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_mux2_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.064:0.064:0.064) (0.091:0.091:0.091))
    (COND A1==1'b1 && S==1'b0
     (IOPATH A0 X (0.058:0.058:0.058) (0.091:0.091:0.091)))
    (COND A1==1'b0 && S==1'b0
     (IOPATH A0 X (0.064:0.064:0.064) (0.083:0.083:0.083)))
    (IOPATH A1 X (0.064:0.064:0.064) (0.091:0.091:0.091))
    (COND A0==1'b1 && S==1'b1
     (IOPATH A1 X (0.058:0.058:0.058) (0.091:0.091:0.091)))
    (COND A0==1'b0 && S==1'b1
     (IOPATH A1 X (0.064:0.064:0.064) (0.083:0.083:0.083)))
    (IOPATH S X (0.099:0.099:0.099) (0.121:0.121:0.121))
    (COND A0==1'b1 && A1==1'b0
     (IOPATH S X (0.099:0.099:0.099) (0.121:0.121:0.121)))
    (COND A0==1'b0 && A1==1'b1
     (IOPATH S X (0.068:0.068:0.068) (0.096:0.096:0.096)))
   )
  )
 )
)
"#;

    /// OpenSTA 3.1.0 `write_sdf -include_typ -digits 4 -no_timestamp`, run on this machine on
    /// tests/cases/sdf/mux2_1.v linked with lib/vicorner_sg13g2_typ_1p20V_25C.lib.
    pub const MUX2_FOUR_DIGITS: &str = r#"(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a0 u1/A0 (0.0000:0.0000:0.0000))
    (INTERCONNECT a1 u1/A1 (0.0000:0.0000:0.0000))
    (INTERCONNECT s u1/S (0.0000:0.0000:0.0000))
    (INTERCONNECT u1/X x (0.0000:0.0000:0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_mux2_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.0641:0.0641:0.0641) (0.0913:0.0913:0.0913))
    (COND A1==1'b1 && S==1'b0
     (IOPATH A0 X (0.0580:0.0580:0.0580) (0.0913:0.0913:0.0913)))
    (COND A1==1'b0 && S==1'b0
     (IOPATH A0 X (0.0641:0.0641:0.0641) (0.0828:0.0828:0.0828)))
    (IOPATH A1 X (0.0640:0.0640:0.0640) (0.0914:0.0914:0.0914))
    (COND A0==1'b1 && S==1'b1
     (IOPATH A1 X (0.0582:0.0582:0.0582) (0.0914:0.0914:0.0914)))
    (COND A0==1'b0 && S==1'b1
     (IOPATH A1 X (0.0640:0.0640:0.0640) (0.0826:0.0826:0.0826)))
    (IOPATH S X (0.0989:0.0989:0.0989) (0.1206:0.1206:0.1206))
    (COND A0==1'b1 && A1==1'b0
     (IOPATH S X (0.0989:0.0989:0.0989) (0.1206:0.1206:0.1206)))
    (COND A0==1'b0 && A1==1'b1
     (IOPATH S X (0.0677:0.0677:0.0677) (0.0964:0.0964:0.0964)))
   )
  )
 )
)
"#;
}
