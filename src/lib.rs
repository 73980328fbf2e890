//! rigpair: netlist, GDS and LEF of analog blocks from one description.

pub mod block;
pub mod cell;
pub mod device;
pub mod error;
pub mod geom;
pub mod kit;
pub mod prim;
pub mod sizes;
pub mod theory;
pub mod write;

pub use error::Error;
use std::path::Path;

/// The text views of one built cell, ready to be written. A cell that is only a schematic has no LEF.
pub struct Views {
    pub cell: cell::Cell,
    pub spice: String,
    pub lef: Option<String>,
}

/// Build every cell of a kit and render its text views, writing nothing yet.
pub fn render(kit_name: &str, sizes_path: &Path) -> Result<(kit::Kit, Vec<Views>), Error> {
    let kit = kit::Kit::load(kit_name)?;
    let sizes = sizes::Sizes::read(sizes_path)?;
    let source = sizes_path.to_string_lossy().to_string();
    let mut views = Vec::new();
    for cell in block::build(&kit, &sizes)? {
        let spice = write::spice::subckt(&cell, &source);
        let lef = if cell.is_drawn() { Some(write::lef::abstract_view(&kit, &cell, &source)?) } else { None };
        views.push(Views { cell, spice, lef });
    }
    Ok((kit, views))
}

/// Write the GDS, SPICE and LEF of every cell under `out`, only after all of them were built.
pub fn build_views(kit_name: &str, sizes_path: &Path, out: &Path) -> Result<Vec<String>, Error> {
    let (kit, views) = render(kit_name, sizes_path)?;
    let mut written = Vec::new();
    let mut libraries = Vec::new();
    for view in &views {
        libraries.push((view.cell.name.clone(), view.cell.is_drawn().then(|| write::gds::library(&kit, &view.cell))));
    }
    for sub in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(sub)).map_err(|e| Error(format!("{}: {e}", out.join(sub).display())))?;
    }
    for (view, (name, library)) in views.iter().zip(libraries) {
        if let Some(library) = library {
            let gds = out.join("gds").join(format!("{name}.gds"));
            library.save(&gds).map_err(|e| Error(format!("writing {}: {e:?}", gds.display())))?;
        }
        for (sub, ext, text) in [("spice", "spice", Some(&view.spice)), ("lef", "lef", view.lef.as_ref())] {
            let Some(text) = text else { continue };
            let path = out.join(sub).join(format!("{name}.{ext}"));
            std::fs::write(&path, text).map_err(|e| Error(format!("writing {}: {e}", path.display())))?;
        }
        written.push(name);
    }
    Ok(written)
}
